# Temperature ramp: lock edges taken too narrow

The model moves the prescaler's lock range with the free-running ring. At PTRIM 4 and tt the ring falls by 1100 ppm/°C (free-running runs at 27 and 125 °C, each with its own unit tail bias), so by 125 °C the range is 11% lower than at 27 °C. With the lock edges taken as the prescaler bench's grid ends (11.1 and 13.3 GHz, where divide-by-3 locks statically), the top edge fell below 12.4 GHz during the ramp, and the loop lost lock at about 92 °C at N = 31 and 120 °C at N = 30 (model bench, tt, schematic).

The grid ends were lower bounds of the true edges, not edges. The bench now works out from the ring's drift how far each edge must reach for the ramp to hold (13.9 GHz at the top and 11.2 GHz at the bottom at tt) and tries that point first, then the grid end, then the end of the spec window. Divide-by-3 locks statically at 13.9 GHz at PTRIM 4, and the ramp keeps lock at both ratios. The swallow pattern's own edges are not run by this bench.
