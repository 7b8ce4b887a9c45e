# Feedback count carry

The rule first written for the feedback count incremented the Gray counter on the rising edge of FB100, half an FB100 period away from the Johnson wrap, and took the carry from the sampled Johnson state alone (the count was 4G + q, less 4 in the two quarters after the increment). That moves the hazard without removing it. The increment still lags the Johnson bit that clocks it by the clock tree and flip-flop delay, so a CLK100 sample in that gap reads the new quarter with the old count, four FBCK cycles low. In the logic bench, with FB100 0.8 ns behind the Johnson bits and 0 to 0.4 ns of jitter on the divider's outputs, this version locked at three of the four divider phases. At the fourth it chose band 4 instead of 5, set LOL without ever asserting LOCK, and was still searching 60 µs after reset release.

A copy of the counter's lowest bit is now taken on the falling edge of FB100 and sampled with the Gray count and the Johnson bits. In the two quarters around the increment the copy has been still for two FBCK cycles, and a difference between it and the sampled count's lowest bit shows that the increment has already happened. The same bench now locks at all four phases and reads 1023 to 1025 in lock.
