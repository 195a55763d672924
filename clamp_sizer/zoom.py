# ---------------------------------------------------------------------------
# zoom.py  Zoom quantities derived from the converter table
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass


class ZoomError(ValueError):
    pass


# Voltages are differential, with zero at the middle of the DAC span. A level
# n coarse LSB above the bottom of the span therefore reads -span/2 + n LSB.

@dataclass(frozen=True)
class Zoom:
    coarse_bits:         int     # N
    over_range:          int     # M, coarse LSB
    oversampling_ratio:  float   # fs / (2 BW)
    span:                float   # V, 2 (vrefp - vrefn), peak to peak
    lsb:                 float   # V, span / 2^N
    input_range:         float   # V, (2^N - 2M) LSB, peak to peak
    residue_nominal:     float   # V, (M + 1) LSB
    residue_worst:       float   # V, (2M + 1) LSB
    sqnr_loss_db:        float   # 20 log10(2M + 1)

    @property
    def first_code(self):
        return self.over_range

    @property
    def last_code(self):
        return 2 ** self.coarse_bits - 1 - self.over_range

    @property
    def input_peak(self):
        return self.input_range / 2

    def references(self, code):
        # Low and high DAC levels of code k, at k - M and k + 1 + M LSB
        if isinstance(code, bool) or not isinstance(code, int):
            raise ZoomError(f"code {code!r} is not an integer")
        if not self.first_code <= code <= self.last_code:
            raise ZoomError(
                f"code {code} is outside {self.first_code} to {self.last_code} for "
                f"N = {self.coarse_bits} and M = {self.over_range}: its references at "
                f"{code - self.over_range} and {code + 1 + self.over_range} LSB leave "
                f"the DAC span of 0 to {2 ** self.coarse_bits} LSB")
        bottom = -self.span / 2
        return (bottom + (code - self.over_range) * self.lsb,
                bottom + (code + 1 + self.over_range) * self.lsb)


def zoom_quantities(spec):
    converter = spec.converter
    bits      = converter.coarse_bits
    over      = converter.over_range
    span      = 2 * (converter.vrefp - converter.vrefn)
    lsb       = span / 2 ** bits

    return Zoom(
        coarse_bits         = bits,
        over_range          = over,
        oversampling_ratio  = converter.sample_rate / (2 * converter.bandwidth),
        span                = span,
        lsb                 = lsb,
        input_range         = (2 ** bits - 2 * over) * lsb,
        residue_nominal     = (over + 1) * lsb,
        residue_worst       = (2 * over + 1) * lsb,
        sqnr_loss_db        = 20 * math.log10(2 * over + 1),
    )
