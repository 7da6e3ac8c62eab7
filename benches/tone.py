#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone.py  tone run on transistors, bin, phase, power and glitches
# ------------------------------------------------------------------------------
"""Run benches/tone.sp at the corner, then the model on the same stimulus."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, ideal_loop, measure  # noqa: E402
from masbpres.model import loop, measured  # noqa: E402
from masbpres.measure import MeasureError  # noqa: E402
from masbpres.resonator import Resonator  # noqa: E402

FIRST, LAST = 33, 256
STOP = measure.clock_start(259)  # the deck's tstop: the ramp and 258 clocks
IDEAL = 0.5
COLUMNS = ["v(dout)", "i(vvdd)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.dp)", "v(xdut.dn)",
           "v(inp_s)", "v(inn_s)"]


def record(path):
    """The deck's record, which must reach its stop time."""
    return measure.read_wrdata(path, COLUMNS, stop=STOP)


def stimulus(time, columns):
    """U[1..LAST], read where phase 1 of clock n ends, when CIN is sampled."""
    instants = [measure.clock_start(n) + measure.PERIOD / 2 for n in range(1, LAST + 1)]
    return (measure.sample_at(time, columns["v(inp_s)"], instants)
            - measure.sample_at(time, columns["v(inn_s)"], instants))


def ideal_phase(inputs):
    """Phase of the fs/4 bin of the ideal loop driven with the deck's own input."""
    return measure.bin_phase_deg(ideal_loop.bits(inputs)[FIRST - 1:LAST])


def model_bits(folder, temp, vdd, inputs):
    """Bits of the behavioural model with coefficients from block runs at this corner.

    The model runs without noise and offset, since the transient is noiseless
    and the devices are nominal.
    """
    resonator = Resonator.from_environment()
    try:
        params = measured.from_block_runs(folder, resonator, os.environ["SIGNOFF_HEADER"],
                                          os.environ["SIGNOFF_NETLIST"], temp, vdd, "model",
                                          offset=0.0, noisy=False,
                                          source="block runs at the corner")
    finally:
        resonator.close()
    (folder / "model_parameters.txt").write_text(f"{params}\n")
    return loop.run(params, inputs)[0][FIRST - 1:LAST]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    text = batch.compose((ROOT / "benches" / "tone.sp").read_text(),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    try:
        batch.run(text, folder, "tone")
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")

    time, columns = record(folder / "tone_wave.txt")
    begin, end = measure.clock_start(FIRST), measure.clock_start(LAST + 1)

    # bin and phase against the ideal loop
    bits = measure.sample_bits(time, columns["v(dout)"], FIRST, LAST, vdd)
    error = measure.tone_error_db(bits, IDEAL)
    phase = measure.bin_phase_deg(bits)
    inputs = stimulus(time, columns)
    phase_error = measure.wrap_degrees(phase - ideal_phase(inputs))

    # supply power over the tone window
    power = measure.average_power(time, -columns["i(vvdd)"], vdd, begin, end)

    # transitions away from their phases
    stray = measure.stray_transitions(time, columns["v(dout)"], columns["v(xdut.ph1)"],
                                      columns["v(xdut.ph2)"], columns["v(xdut.dp)"],
                                      columns["v(xdut.dn)"], vdd, begin, end)

    # DOUT against the CLK rising edge, where the mixer takes it
    setup, hold = measure.dout_timing(time, columns["v(dout)"], vdd, begin, end)

    # model on the same stimulus
    spice_cpu = batch.cpu_seconds()
    model = model_bits(folder, temp, vdd, inputs)
    model_error = measure.tone_error_db(model, IDEAL)
    model_phase = measure.bin_phase_deg(model)
    model_cpu = batch.cpu_seconds() - spice_cpu
    (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")

    print(f"tone_error_db = {error:.4f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"phase_error_deg = {phase_error:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"stray_dout = {stray['dout']}")
    print(f"stray_dp = {stray['dp']}")
    print(f"stray_dn = {stray['dn']}")
    print(f"stray_transitions = {sum(stray.values())}")
    print(f"dout_setup_ns = {setup * 1e9:.2f}")
    print(f"dout_hold_ns = {hold * 1e9:.2f}")
    print(f"model_tone_error_db = {model_error:.4f}")
    print(f"tone_delta_db = {model_error - error:.4f}")
    print(f"model_phase_delta_deg = {measure.wrap_degrees(model_phase - phase):.2f}")
    print(f"model_bits_differ = {int((model != bits).sum())}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    (folder / "tone_bits.txt").write_text("".join("1" if b > 0 else "0" for b in bits) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tone: {error}")
