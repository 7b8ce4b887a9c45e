# Trim levels settled too slowly after a ramped start

When the bench moved to ramped supplies and a start without an operating point, the ring ran at 5.55 GHz at code 4 instead of 6.11 GHz, with 4% more supply current. The 3.3 V gate level of each trim bit came from a 0.3 µm by 5 µm hv PMOS pull-up and a 0.3 µm hv NMOS inverter, which needed several nanoseconds to move the roughly 0.2 pF of switch gates on each line. Until then the load switches of the low bits stayed off while their tail segments were on. The pull-up was made 0.5 µm by 2 µm and the inverter and pull-down 4 µm wide, and the ring then ran at 6.11 GHz from the first nanosecond, as it did from an operating point. On the chip the trim is static, so this only affects the bench's start.
