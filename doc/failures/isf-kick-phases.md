# ISF kicks bunched in phase

The first kicked ring runs spaced the kicks 6.37 cycles apart. Eight steps of 0.37 cycle come back to within 0.04 cycle of the start, so the 30 kicks landed in eight tight groups with gaps of about 0.8 rad between them, and the Fourier fit of the ISF had no samples across most of each gap. The spacing is now 6.618 cycles, whose fractional part is the golden ratio's, so successive kicks fill the cycle evenly for any count.
