# ------------------------------------------------------------------------------
# test_ota_alone.py  OTA-alone gain bench on stand-in amplifiers
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / 'benches' / 'ota_alone.sp'

pytestmark = pytest.mark.skipif(shutil.which('ngspice') is None, reason='ngspice not installed')

# Ideal amplifier with its CMFB nets: gain from INP-INN to OUTP-OUTN, output
# common mode VCM plus a shift, vref1 held at 0.45 V, 250 uA drawn.
STAND_IN = """
.subckt cap_cmim a b w=1u l=1u
c1 a b {{1.5e-3*w*l}}
.ends
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH1B PH2 PH2B
{vref1}
ccmc cmc VSS 100f
rib VDD IBIAS 60k
idd VDD VSS 250u
eop OUTP VSS value = {{V(VCM) + {shift} + {sign}*{gain}/2*(V(INP) - V(INN))}}
eon OUTN VSS value = {{V(VCM) + {shift} - {sign}*{gain}/2*(V(INP) - V(INN))}}
.ends
"""


def run(tmp_path, gain=1000.0, sign=1, shift=0.0, vref1=True):
    body = BENCH.read_text().split('\n', 1)[1]
    cell = STAND_IN.format(gain=gain, sign=sign, shift=shift,
                           vref1='vr1 vref1 VSS 0.45' if vref1 else '')
    deck = tmp_path / 'deck.sp'
    deck.write_text('ota_alone on a stand-in\n.param vdd = 1.2\n' + cell + body)
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(['ngspice', '-b', str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    found = re.findall(r'^gain_db = (\S+)', result.stdout, re.M)
    return float(found[0]) if found else None


def test_known_gains(tmp_path):
    assert run(tmp_path, gain=1000.0) == pytest.approx(60.0, abs=0.05)
    assert run(tmp_path, gain=2000.0) == pytest.approx(66.02, abs=0.05)


def test_inverting_amplifier_fails(tmp_path):
    assert run(tmp_path, gain=1000.0, sign=-1) is None


def test_output_common_mode_off_fails(tmp_path):
    assert run(tmp_path, shift=0.05) is None


def test_missing_vref1_fails(tmp_path):
    assert run(tmp_path, vref1=False) is None
