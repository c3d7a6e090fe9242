"""Lock condition shared by the loop, noise and model benches: the reference, the ratio and the codes at lock."""
from hydex.mash import ACC_BITS

F_REF = 125e6
T_REF = 1 / F_REF
RATIO_INT = 24
RATIO_FRAC = 983040  # 0.9375 of 2**20
RATIO = RATIO_INT + RATIO_FRAC / 2**ACC_BITS
F_VCO = RATIO * F_REF
ICP_CODE = 3
DLINE_CODE = 32
