# Counter power

The first pcount and scount ran every full-rate latch and gate on a unit tail (0.5 mA, 600 ohm loads), the divide-by-5 on 0.27 mA, and the clock follower on 0.5 mA a side. At tt they drew 10.6 mA and 2.2 mA from 3.3 V, 42 mW against the 30 mW in the power budget. The full-rate tails were cut to 0.35 mA with 860 ohm loads, which keeps the 300 mV swing, the divide-by-5 to 0.2 mA with 1.5 k loads, and the internal followers to 0.15 to 0.35 mA. The two blocks then drew 9.5 mA (31.3 mW) at tt with the count unchanged.
