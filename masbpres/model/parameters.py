# ------------------------------------------------------------------------------
# parameters.py  coefficients of the behavioural model
# ------------------------------------------------------------------------------
"""Coefficients of the loop, nominal or from block runs at a corner.

g is held as its error at a trim code, the figure that the resonator ring
gives. The trim moves g with the CG capacitance, so

    g(code) = g(code_ring) CG(code) / CG(code_ring),   CG(code) = CG0 + code CU
"""

import dataclasses
import math

# ------------------------------------------------------------------------------
# Nominal design
# ------------------------------------------------------------------------------

VREF = 0.5
A_COEF = 0.25
G1 = 1.0
B_COEF = 2.0
MID = 16

CIN = 0.3e-12
CDAC = 0.3e-12
CG_FIXED = 1.1424e-12
CG_UNIT = 3.6e-15
CI1 = 1.2e-12

# differential output swing that stays linear at ss_cold
SWING = 0.6

# quantizer offset budget of the architecture, used as the model's offset
OFFSET = 0.010

BOLTZMANN = 1.380649e-23


class ParameterError(ValueError):
    pass


def cg(code):
    """Resonator feedback capacitance at a trim code."""
    if code not in range(32):
        raise ParameterError(f"trim code {code} outside 0 to 31")
    return CG_FIXED + code * CG_UNIT


def pole_angle(g, p1, p2):
    """Angle of the resonator poles of z^2 - (p1 + p2 - g) z + p1 p2."""
    cosine = (p1 + p2 - g) / (2.0 * math.sqrt(p1 * p2))
    if not -1.0 < cosine < 1.0:
        raise ParameterError(f"resonator poles are real (cos w = {cosine:.4f})")
    return math.acos(cosine)


def g_from_error(g_error, p1, p2):
    """g whose pole angle is pi/2 + g_error, the ring's definition of its error."""
    return p1 + p2 + 2.0 * math.sqrt(p1 * p2) * math.sin(g_error)


def ktc_noise(temp_c, cin=CIN, cdac=CDAC, cg_value=CG_FIXED + MID * CG_UNIT):
    """Input-referred rms kT/C noise a sample, differential.

    Each capacitor is sampled and then emptied through a switch pair, 4 kT/C a
    cycle differential; CG's charge reaches the input scaled by CG/CIN.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    variance = 4.0 * kt * (1.0 / cin + (cdac / cin) ** 2 / cdac + (cg_value / cin) ** 2 / cg_value)
    return math.sqrt(variance)


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    a_in: float = A_COEF
    a_dac: float = A_COEF
    b: float = B_COEF
    p1: float = 1.0
    p2: float = 1.0
    g_error: float = 0.0       # ring error of g at ring_code
    ring_code: int = MID
    code: int = MID
    vref: float = VREF
    swing: float = SWING
    offset: float = 0.0
    noise: float = 0.0         # input-referred rms a sample
    source: str = "nominal"

    def at_code(self, code):
        cg(code)
        return dataclasses.replace(self, code=code)

    @property
    def g(self):
        """g = g1 b at the present code."""
        ring_g = g_from_error(self.g_error, self.p1, self.p2)
        return ring_g * cg(self.code) / cg(self.ring_code)

    @property
    def g1(self):
        return self.g / self.b

    @property
    def true_g_error(self):
        """Error of g at the present code as the ring defines it, the notch offset over fs/2pi."""
        return pole_angle(self.g, self.p1, self.p2) - math.pi / 2


def ideal():
    """a = 0.25, b = 2, g = 2, no leak, no offset, no noise."""
    return Parameters(source="ideal")


# ------------------------------------------------------------------------------
# From block runs
# ------------------------------------------------------------------------------

def ota_noise(density, unity_hz, cin=CIN, total=CIN + CDAC + CG_FIXED + MID * CG_UNIT + CI1):
    """Input-referred rms noise a sample of OTA1 from its .noise density.

    The OTA's white input density over the noise bandwidth of the integrating
    loop (pi/2 times its unity-gain frequency), seen at the output through the
    feedback factor and referred to the input through CIN.
    """
    return density * math.sqrt(math.pi / 2 * unity_hz) * total / cin


def from_runs(blocks, ring_error, temp_c, ring_code=MID, offset=OFFSET, noisy=True, source=""):
    """Parameters from the integrator runs, the ring and the OTA noise run at one corner."""
    for name in ("a_in", "a_dac", "b", "p1", "p2"):
        value = getattr(blocks, name)
        if not math.isfinite(value) or value <= 0:
            raise ParameterError(f"block run gave {name} = {value}")
    noise = 0.0
    if noisy:
        noise = math.hypot(ktc_noise(temp_c), ota_noise(blocks.noise_density, blocks.unity_hz))
    params = Parameters(a_in=blocks.a_in, a_dac=blocks.a_dac, b=blocks.b, p1=blocks.p1,
                        p2=blocks.p2, g_error=ring_error, ring_code=ring_code, code=ring_code,
                        offset=offset, noise=noise, source=source)
    pole_angle(params.g, params.p1, params.p2)
    return params
