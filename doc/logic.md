# Logic

The logic calibrates the loop and watches its lock. It is synthesisable SystemVerilog in `rtl/`, clocked by CLK100, the reference divided by 4 (100 MHz). It picks the prescaler trim with the VCO off, searches the VCO band, applies the pump trim of that band, releases PRESET and detects lock and loss of lock from counts of the feedback clock. RST_N is an asynchronous active-low reset whose release is synchronised by two flip-flops in each clock domain. Every output comes from a flip-flop, so the codes to the analog blocks change without glitches.

| module | file | function |
|---|---|---|
| `clockgen_logic` | `rtl/clockgen_logic.sv` | top level |
| `fb_count` | `rtl/fb_count.sv` | Gray count of FB100 and its coherent sample with the Johnson bits |
| `sequencer` | `rtl/sequencer.sv` | start-up sequence, searches, lock detection |
| `registers` | `rtl/registers.sv` | register port and pump trim table |
| `reset_sync` | `rtl/reset_sync.sv` | reset release in one clock domain |

## Ports

| port | direction | width | function |
|---|---|---|---|
| CLK100 | in | 1 | logic clock, the reference divided by 4 |
| RST_N | in | 1 | asynchronous reset, active low |
| FB100 | in | 1 | feedback clock divided by 4 (Q1 of the feedback div4 after its clock buffer) |
| FBQ | in | 2 | Johnson state of the feedback div4 (FBQ[1] is Q1, FBQ[0] is Q0) |
| ADDR | in | 5 | register address |
| WDATA | in | 8 | write data |
| WE | in | 1 | write enable |
| RDATA | out | 8 | read data |
| PTRIM | out | 4 | prescaler trim, PTRIM[3:0] |
| VCO_EN | out | 1 | VCO tail on |
| BAND | out | 4 | VCO band |
| ICP | out | 4 | pump current code |
| PRESET | out | 1 | pump off and VTUNE held at VMID |
| S | out | 1 | swallow, high for N = 31 |
| LOCK | out | 1 | lock indication |

## Sequence

After reset release the sequencer waits 2 µs for the bias and then calibrates. A calibration also starts on RESTART, on a write that changes S or MANUAL, when EN goes high and after a loss of lock. The state code is read in STATUS.

| state | code | VCO_EN | PRESET | duration in CLK100 cycles |
|---|---|---|---|---|
| idle (EN low) | 0 | low | high | until EN is set |
| bias settle | 1 | low | high | 200 (2 µs) |
| PTRIM search | 2 | low | high | 5 counts of 306 (15.3 µs) |
| band search | 3 | high | high | 5 counts of 306 (15.3 µs) |
| trim | 4 | high | high | 10 (0.1 µs) |
| settle | 5 | high | low | 300 (3 µs) |
| lock detect | 6 | high | low | 512 (5.12 µs) or more |
| locked | 7 | high | low | |
| failed | 8 | held | held | until RESTART |

From the start of a calibration to LOCK takes 3882 CLK100 cycles (38.8 µs) when lock is detected at the first attempt, plus a few cycles of synchroniser latency. The two searches take 30.6 µs of it. S is held low during the PTRIM search and follows CTRL.S otherwise. ICP always follows the table entry of the present band, so a write to that entry takes effect at once.

With MANUAL set, the searches are skipped. BAND and PTRIM are taken from their registers, and the sequence continues at trim.

## Counts and searches

Every count is the number of FBCK cycles in a window of 256 CLK100 cycles (2.56 µs, 1024 reference cycles), taken after 50 cycles (0.5 µs) of settling. A loop locked at either ratio counts 1024.

In the PTRIM search the VCO is off and the counters divide the ring's free-running divide-by-2 output by 15, so FBCK is a fifteenth of it. S is held low to keep the ring in its divide-by-2 configuration. The search aims twice the ring's divide-by-2 frequency at 30.5 times the reference (12.2 GHz with a 400 MHz reference), halfway between the two ratios. One code then serves both ratios, and it is the code that the prescaler bench judges. The target count is 1024 × 30.5 / 30 = 1041.

Both searches run the same binary search over 16 codes on a code that rises with the count. For the band the code is BAND itself. For the ring it is 15 − PTRIM, because PTRIM 0 is the fastest ring. PTRIM resets to 7, and every calibration sets it to 7 again, which is the first code of the search.

| | PTRIM search | band search |
|---|---|---|
| first code | 8 (PTRIM 7) | 8 |
| binary steps | 4, 2, 1 after the first count | 4, 2, 1 after the first count |
| counts | 4 binary and 1 neighbour | 4 binary and 1 neighbour |
| target count | 1041 | 1024 |
| fails when the kept code misses the target by more than | 104 counts (10%) | the difference of the two last counts |

Each binary count moves the code up when the count is below the target and down otherwise. After the last binary count the target lies between the last code and its neighbour on the target's side. That neighbour is counted next, because its earlier count is not kept. Where the neighbour lies beyond the highest code, the code below is counted instead, so the last two counts always come from adjacent codes. The code with the nearer count is kept, and the last binary code wins a tie.

Each band spans at least two band steps over the tuning window, so the loop can reach one band step from VMID. The band search therefore fails when the kept band misses the target by more than the measured step between the two counted bands, which happens only beyond the ends of the band range.

## Lock and loss of lock

After PRESET release the loop settles for 3 µs. The sequencer then anchors the reference count to the feedback count, and from then on adds 4 reference cycles for each CLK100 cycle and compares the two. LOCK is asserted when the difference stays within ±1 FBCK cycle for two windows. A larger difference before that restarts the two windows from a new anchor, and the eighth restart counts as a loss of lock. The anchor is taken after settling rather than at PRESET release, because the loop slips a few cycles while it pulls in from VMID.

Once locked, a difference of more than 2 FBCK cycles is a loss of lock. LOCK falls, the sticky LOL is set and calibration restarts. A write that changes S also drops LOCK and recalibrates, but it is not a loss of lock and does not set LOL.

CAL_FAIL is set when a search fails, as above, or at the second loss of lock in one calibration. A calibration here runs from reset, RESTART, EN going high or a write of S or MANUAL, so the recalibration after a first loss belongs to the same calibration. The sequencer then holds every code and S, stops in the failed state and ignores writes of S or MANUAL. RESTART, or EN cleared and set again, clears CAL_FAIL and starts a new calibration.

## Feedback count

FB100 is counted in its own domain with a 10-bit Gray counter, and the two Johnson bits FBQ[1:0] extend the count to single FBCK cycles. The Gray counter is incremented on the rising edge of FB100, which is the Johnson step from 01 to 11, half an FB100 period away from the Johnson wrap (10 to 00). The increment lags that Johnson step by the clock tree and flip-flop delay, so a CLK100 sample taken between the two would read the new quarter with the old count, four FBCK cycles low. To avoid this, a copy of the counter's lowest bit is taken on the falling edge of FB100, two FBCK cycles away from the increment. The Gray count, the copy and FBQ are captured by the same CLK100 edge and pass two flip-flop stages. With G the sampled count in binary, the feedback count is decoded as follows.

| FBQ[1:0] | quarter | feedback count |
|---|---|---|
| 00 | 0 | 4G |
| 01 | 1 | 4G' + 1 |
| 11 | 2 | 4G' + 2 |
| 10 | 3 | 4G − 1 |

G' is G less one when the lowest bit of G differs from the copy, which happens only when the increment has already reached the sample. In quarters 3 and 0 the Gray count has been still for at least one FBCK cycle, and in quarters 1 and 2 the copy has. The rule holds while the delay from the Johnson step to the change of the Gray count stays below one FBCK cycle (2.5 ns in lock). The logic bench applies this skew at all four relative phases of the two dividers.

The count is modulo 4096. Only differences are used, so the count needs no alignment with the reference.

## Register port

The port (ADDR, WDATA, WE, RDATA) is synchronous to CLK100, which is a top port of `ip/clockgen.spice` so that the user clocks the bus from it. ADDR, WDATA and WE are captured at the rising edge of CLK100, and RDATA shows the register addressed at the previous edge. Writes are accepted from the third CLK100 edge after RST_N rises. The ÷4 that makes CLK100 starts in any of four phases after power-up, so a user clock made from the reference by another divider can be off by a quarter period. The input setup and hold and the output delay of the port are therefore specified and constrained against CLK100, and the flow's timing covers them.

| address | register | bits | access | reset value |
|---|---|---|---|---|
| 0x00 | CTRL | 0 EN, 1 S, 2 RESTART, 3 MANUAL | read and write, RESTART reads 0 | 0x01 |
| 0x01 | BAND | 3:0 | write the manual band, read the present band | 8 |
| 0x02 | PTRIM | 3:0 | write the manual trim, read the present trim | 7 |
| 0x03 | STATUS | 0 LOCK, 1 LOL, 2 CAL_FAIL, 7:4 state | read, write 1 to bit 1 to clear LOL | 0x10 |
| 0x04 | COUNT_LOW | 7:0 (COUNT 7:0) | read | 0 |
| 0x05 | COUNT_HIGH | 3:0 (COUNT 11:8) | read | 0 |
| 0x10 to 0x1F | ICP0 to ICP15 | 3:0 | read and write | below |

COUNT is the last window count, from the searches and, once locked, from a window every 2.56 µs. Reading COUNT_LOW keeps the upper bits for the next read of COUNT_HIGH, so the two halves come from the same window. A loss of lock that is detected in the same cycle as a write that clears LOL leaves LOL set. Unused bits and addresses read 0.

## Pump trim defaults

The pump delivers 48 fingers of current plus 4 fingers a code, which measured 177 µA plus 14.5 µA a code at tt (schematic, the pump's code deck of `benches/presets.py`), a step of 4.7% to 5.5% over the codes that serve. Each band's default is the code whose current, times the geometric mean of the band's local Kvco at the five window points and lf's transimpedance at 8 MHz, lies nearest the loop gain that centres the crossover on 8 MHz (`presets.pump_code`). The model bench and the loop bench apply the same rule to their own runs at the corner. The defaults below come from a tt run of the schematics, whose figures are kept in `tests/cases/trim_tt.json` (lf's gain 8918 Ω at 8 MHz).

| band | ICP code | Icp at tt |
|---|---|---|
| 0 | 12 | 351 µA |
| 1 | 11 | 337 µA |
| 2, 3 | 10 | 322 µA |
| 4, 5 | 9 | 308 µA |
| 6, 7 | 8 | 293 µA |
| 8 to 10 | 7 | 279 µA |
| 11 to 15 | 6 | 265 µA |

## Verification

`signoff sim signoff/clockgen.toml logic --corner tt` runs `benches/logic.py`, which compiles the RTL with each testbench in Icarus (`iverilog -g2012`) and runs it with `vvp`. It fails without a figure when a compilation fails, a simulation stops with an error or a figure's line is missing. The logs are kept in the run folder.

The self-checking testbench `tests/logic/logic_tb.sv` closes the logic's loops around a behavioural model of the analog part.

| model part | behaviour |
|---|---|
| reference | 400 MHz, with CLK100 its Johnson ÷4, 0.3 ns after the reference edge |
| VCO | 11.35 GHz + 126.5 MHz per band at VMID, 560 MHz/V, with an offset that a case can step |
| ring | 6.3 GHz / (0.7 × (1.5 / 0.7)^(PTRIM / 15)) at the divide-by-2 output, 16 codes of 5.2%, times a factor set by the case |
| counters | VCO ÷ (30 + S) with the VCO on, ring ÷ (15 + S/2) with the VCO off |
| loop | type II, updated each reference cycle from the FBCK phase, VTUNE clamped to 0.30 to 0.85 V and held at VMID by PRESET |
| feedback div4 | Johnson counter from FBCK, FBQ 0.1 ns after FBCK, FB100 a further 0.15 ns (0.8 ns in the skew case), 0 to 0.4 ns of jitter in the skew case |
| user's bus clock | CLK100 delayed by 0 to 3 reference periods and 0.1 ns, bus inputs driven 0.2 ns after its edge |

Codes are checked against the nearest band and trim code that the model itself gives, and the locked VCO against N times the reference within 0.02%. Every check of a locked loop also reads PTRIM back over the bus.

| case | stimulus | checked |
|---|---|---|
| calibrate_n30 | reset, S = 0 | lock within 52 µs of reset release, band, PTRIM, ICP, VCO_EN, PRESET, S, VCO frequency, STATUS, COUNT 1023 to 1025, lock held 10 µs without LOL |
| s_written_locked | S written while locked | LOCK falls at once, lock at N = 31 with its band, LOL clear |
| calibrate_n31 | reset, S written during bias settle, slower ring | as calibrate_n30 at N = 31, PTRIM 5 |
| loss_of_lock | VCO stepped down 250 MHz in lock | LOCK falls, LOL set without CAL_FAIL, relock on a higher band, LOL sticky, cleared by writing 1 |
| second_loss | VCO stepped down again | CAL_FAIL, failed state, codes and S held for 10 µs through a write of S, lock after RESTART |
| band_unreachable | VCO 1.5 GHz low | CAL_FAIL on band 15, codes held 10 µs, lock after RESTART |
| search_ends | VCO 0.6 GHz high, fast ring | lock on band 0 and PTRIM 15 |
| ptrim_sweep0 to 15 | ring scaled so that each code in turn lies 2% from the target, low for even codes and high for odd ones | PTRIM is that code, read back over the bus, the search ends 17.3 µs after reset release (2 µs of bias and five counts) and changes PTRIM at most five times |
| ring_unreachable | ring 40% slow | CAL_FAIL with PTRIM 0 and the VCO off, lock after RESTART |
| reset_mid_search | RST_N pulled low 5.1 µs into the band search | outputs at their reset values within 1 ns, PTRIM reads 7 after release, lock at N = 30 |
| count_skew_phase0 to 3 | FB100 0.8 ns behind FBQ with jitter, feedback div4 started in each of its four states | lock, codes and COUNT as calibrate_n30, lock held 20 µs without LOL, all four Johnson states seen at the CLK100 edge in lock |
| bus_phase0 to 3 | user's bus clock at each of the four phases of CLK100 | ICP table write and read-back, ICP output follows its entry, CTRL read-back, exactly one restart for one write of RESTART, relock, LOL cleared |
| manual | MANUAL with band 6 and 0xFB written to PTRIM, then EN cleared | lock on band 6 and PTRIM 11, PTRIM reads 0x0B, VCO off, PRESET high and idle state with EN low |

A watchdog ends the testbench after 3 ms of simulated time and counts that as a failure, so a hung case still reports. The reset test `tests/logic/reset_tb.sv` asserts RST_N from an unknown level before the first clock edge, holds it for five cycles, releases it and reads every address, first with FB100 still and then with FB100 and FBQ running. It counts every output that is X or Z at any of these checks.

| figure | limit | result | run |
|---|---|---|---|
| failures | 0 | 0 of 285 checks | logic bench, `signoff sim`, RTL in Icarus |
| unknown_outputs | 0 | 0 | logic bench, `signoff sim`, RTL in Icarus |
| lock after reset release | | 40.85 µs (2 µs of bias settle and 38.8 µs of calibration) in every case that calibrates from reset | logic bench, model |
| CPU time | 1 min | 4.8 s | logic bench, `signoff sim` |

The planted fault `tests/faults/logic_farther_code.patch` reverses the last comparison of a search, so the sequencer keeps the farther of the last two codes. On a patched copy the testbench reports 69 failures of 285 checks.

Yosys reads and synthesises `rtl/` with `read_slang` and `synth -top clockgen_logic` without errors or latches, into 1795 generic cells of which 229 are flip-flops. Mapped onto the typical SG13G2 standard cells by `dfflibmap` and `abc` alone, outside the flow, it takes 1650 cells and 25,500 µm². The timing of the port and the power of the logic come from the flow, which is not built yet. In the typical Liberty the clock pin of `sg13g2_dfrbpq_1` takes about 32 fJ a cycle, so the flip-flops' clock pins alone take about 0.7 mW at 100 MHz, before the clock tree and the logic. The 1 mW budget is therefore tight, and the ICP table and the control registers, which change only on a bus write, are the first candidates for clock gating.
