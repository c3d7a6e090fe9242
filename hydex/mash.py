"""MASH 1-1-1 reference model, cycle for cycle with rtl/hydex_mash.sv (dither off)."""

ACC_BITS = 20


def sequence(ratio_frac, cycles):
    """Modulator outputs (-3 to +4) from cleared accumulators, one a feedback cycle."""
    modulus = 1 << ACC_BITS
    acc1 = acc2 = acc3 = 0
    carry2_d = carry3_d = carry3_dd = 0
    out = []
    for _ in range(cycles):
        sum1 = acc1 + ratio_frac
        sum2 = acc2 + sum1 % modulus
        sum3 = acc3 + sum2 % modulus
        carry1, carry2, carry3 = sum1 // modulus, sum2 // modulus, sum3 // modulus
        out.append(carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd)
        acc1, acc2, acc3 = sum1 % modulus, sum2 % modulus, sum3 % modulus
        carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3
    return out


def divider_ratios(ratio_int, ratio_frac, cycles):
    """Ratios of the fb periods after a divider restart with the modulator cleared.

    The divider retimes each word on the fb edge after it, so the first period divides by the
    integer part that a cleared modulator presents, and the modulator's outputs follow one period late.
    """
    return [ratio_int] + [ratio_int + value for value in sequence(ratio_frac, cycles - 1)]
