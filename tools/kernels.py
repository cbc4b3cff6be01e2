# ----------------------------------------------------------------------------
# kernels.py  test kernels and the ideal channel transfer
# ----------------------------------------------------------------------------
ZERO_LEVEL_V = 1.2
FULL_SCALE_V = 1.0
WEIGHT_SCALE = 8.0

# Rows top to bottom, flattened so that input i is row i // 3, column i % 3.
KERNELS = {
    "roberts":   (+8, 0, 0,   0, -8, 0,   0, 0, 0),
    "sobel":     (-1, 0, +1,  -2, 0, +2,  -1, 0, +1),
    "laplace":   (+1, +1, +1, +1, -8, +1, +1, +1, +1),
    "lowpass":   (+1, +2, +1, +2, +4, +2, +1, +2, +1),
}
ORDER = ("roberts", "sobel", "laplace", "lowpass")


def ideal_output(weights, signals):
    """Output above the zero level for storage-node signals in volts."""
    if len(weights) != 9 or len(signals) != 9:
        raise ValueError("a window has nine inputs")
    return sum(weight * signal for weight, signal in zip(weights, signals)) / WEIGHT_SCALE


def coefficient_bits(weight):
    """Sign bit (1 = negative) and the four magnitude bits, LSB first."""
    if not -15 <= weight <= 15:
        raise ValueError(f"weight {weight} is outside -15..15")
    magnitude = abs(weight)
    return int(weight < 0), [(magnitude >> bit) & 1 for bit in range(4)]
