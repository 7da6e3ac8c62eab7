#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block runs, production trim and SNDR on the model
# ------------------------------------------------------------------------------
"""Model bench: coefficients from block runs, the code from the production
procedure at 27 C and 1.2 V, and the in-band SNDR at the corner."""

import dataclasses
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import baseband, batch, production_trim, sndr  # noqa: E402
from masbpres.model import idle, loop, measured, parameters  # noqa: E402
from masbpres.resonator import Resonator  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2

# model parts whose capacitor ratio puts g about 4.2 % low and high at 27 C
PART_SHIFTS = {"low_part": -0.042, "high_part": +0.042}


def block_parameters(folder, resonator, temp, vdd, tag):
    """Parameters at code 16 from the ring and the integrator and noise runs."""
    return measured.from_block_runs(folder / tag, resonator, os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], temp, vdd, tag,
                                    source=f"block runs at {temp:g} C and {vdd:g} V")


@dataclasses.dataclass(frozen=True)
class Refused:
    """A part that the procedure refuses keeps the code it was captured at."""
    reason: str
    code: int = parameters.MID
    captures: int = 0
    estimate: float = float("nan")


def trimmed_code(params, seed_base):
    """The production procedure on the model's idle captures.

    A refusal is a result: the part stays at mid-code, and its SNDR there is
    what the rows judge.
    """
    def capture(code, seeds):
        return idle.capture(params.at_code(code), [seed_base + seed for seed in seeds])
    try:
        return production_trim.trim(capture, code=parameters.MID)
    except production_trim.TrimError as error:
        print(f"production trim refused the part: {error}", file=sys.stderr)
        return Refused(str(error))


def model_bits(params):
    return loop.run(params, sndr.tone_inputs(params.vref), seeds=range(1, sndr.RECORDS + 1))


def worst_sndr(params, bits=None):
    bits = model_bits(params) if bits is None else bits
    figures = [sndr.sndr_db(sndr.record_of(row)) for row in bits]
    return sndr.worst(figures), figures


def mixer_figures(bits):
    """SNDR of each record after the mixer's integer model and after the ideal chain."""
    pairs = [baseband.figures((row > 0).astype("uint8")) for row in bits]
    return [chain for chain, _ in pairs], [ideal for _, ideal in pairs]


def shifted(params, shift):
    """The same part with its g error moved by `shift` at every temperature."""
    return dataclasses.replace(params, g_error=params.g_error + shift)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    same = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9

    # block runs at 27 C and 1.2 V and at the corner
    resonator = Resonator.from_environment()
    try:
        at_trim = block_parameters(folder, resonator, TRIM_TEMP, TRIM_VDD, "trim")
        at_corner = at_trim if same else block_parameters(folder, resonator, temp, vdd, "corner")
    finally:
        resonator.close()
    (folder / "parameters.json").write_text(json.dumps(
        {"trim": dataclasses.asdict(at_trim), "corner": dataclasses.asdict(at_corner)}, indent=1))

    # production trim at 27 C, code held at the corner
    results = {}
    for name, shift in [("part", 0.0)] + list(PART_SHIFTS.items()):
        trim = trimmed_code(shifted(at_trim, shift), seed_base=1000 * (len(results) + 1))
        corner = shifted(at_corner, shift)
        bits = model_bits(corner.at_code(trim.code))
        figure, figures = worst_sndr(corner.at_code(trim.code), bits)
        results[name] = (trim, corner.at_code(trim.code), figure, figures)
        if name == "part":
            chain, ideal = mixer_figures(bits)
        print(f"{name}: code {trim.code} after {trim.captures} captures, g error at the corner "
              f"{corner.at_code(trim.code).true_g_error * 100:+.4f} %, records "
              + " ".join(f"{value:.2f}" for value in figures), file=sys.stderr)

    untrimmed, untrimmed_figures = worst_sndr(at_corner.at_code(parameters.MID))
    trim, part, figure, _ = results["part"]
    summary = {name: {"code": trim.code, "captures": trim.captures, "estimate": trim.estimate,
                      "g_error_at_corner": part.true_g_error, "sndr_db": figure, "records": figures}
               for name, (trim, part, figure, figures) in results.items()}
    summary["untrimmed"] = {"code": parameters.MID, "sndr_db": untrimmed, "records": untrimmed_figures}
    summary["mixer"] = {"chain_records": chain, "ideal_records": ideal}
    (folder / "results.json").write_text(json.dumps(summary, indent=1))

    print(f"a_in = {at_corner.a_in:.5f}")
    print(f"a_dac = {at_corner.a_dac:.5f}")
    print(f"b = {at_corner.b:.5f}")
    print(f"leak1 = {1 - at_corner.p1:.3e}")
    print(f"leak2 = {1 - at_corner.p2:.3e}")
    print(f"g_error_ring_pct = {at_corner.g_error * 100:.4f}")
    print(f"noise_uv = {at_corner.noise * 1e6:.1f}")
    print(f"trim_code = {trim.code}")
    print(f"trim_refused = {sum(isinstance(result[0], Refused) for result in results.values())}")
    print(f"g_error_trimmed_pct = {part.true_g_error * 100:.4f}")
    print(f"sndr_db = {figure:.2f}")
    print(f"sndr_untrimmed_db = {untrimmed:.2f}")
    print(f"ddc_sndr_db = {sndr.worst(chain):.2f}")
    print(f"ddc_ideal_sndr_db = {sndr.worst(ideal):.2f}")
    print(f"ddc_sndr_loss_db = {baseband.worst_loss(chain, ideal):.3f}")
    for name in PART_SHIFTS:
        trim, part, figure, _ = results[name]
        print(f"{name}_code = {trim.code}")
        print(f"sndr_{name}_db = {figure:.2f}")
    print(f"cpu_s = {batch.record_cpu(folder):.1f}")


if __name__ == "__main__":
    main()
