# Divide-by-3 lost at the fast corner

At the fast corner the sequencer's rule picked code 6, where three times the free-running frequency of the 6-stage ring was 11.25 GHz while twice that of the 4-stage ring was 12.46 GHz. Static divide-by-3 then failed at 12.2 GHz and above. The ratio of the two free-running frequencies was not fixed by the delay capacitors but moved with the code, from 1.37 at code 1 to 1.62 at code 6 at typical. Two loads did not scale with the trimmed load resistance. The 2 kΩ divide-by-3 injection resistors behind 24 fF loaded the b, d and f outputs at the ring frequency, and the off load switches (4 to 16 µm) hung their drain capacitance on every ring node through the segment resistors, which weighs most in e and f because they carry no delay capacitor. The injection network is now 1 kΩ behind about 10 fF, which is as strong at the input frequency and lighter at the ring frequency, the switches were halved, the delay capacitors on a to d went from 12 fF to 8 fF and 2 fF was added on e and f. At typical the ratio is now 1.50 at code 1, 1.52 at code 4 and 1.53 at code 6. At the fast corner the rule then picks code 6 with 12.18 GHz for twice the divide-by-2 frequency and 11.67 GHz for three times the divide-by-3 one, and both static cases lock at 11.7 and 12.7 GHz in 10 ns runs.
