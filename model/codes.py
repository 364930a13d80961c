"""Gray codes of the interpolator inputs"""


def gray(code):
    return code ^ (code >> 1)


def gray_decode(value):
    code = 0
    while value:
        code ^= value
        value >>= 1
    return code
