# VMID's capacitor left at zero in the whole deck

The whole deck presets VCP, VTUNE, the filter's nodes and VMID at the analog core's VMID, but left the inner plate of VMID's own capacitor (xbias.xcmid) at zero. With `uic` that plate pulled VMID to a few millivolts at the start, and VMID reached only 0.39 V at 20 ns and about 0.52 V at the release, against its operating point of 0.570 V (loop bench at slow_cold, schematic, build/cold). Through PRESET's switch it pulled the filter down with it, so the loop started about 0.05 to 0.1 V below VMID. At slow this was the start drift behind the missed agreement (31.58% in the clean-clone CI of commit 1836e44).

The plate is now preset with VMID (`wholedeck.held_nodes`, tests/test_settle.py). In the clean-clone CI of commit c6ea867 agreement is 9.00, 10.95 and 4.82% at tt, slow and fast. The loop now starts from VMID, which lies about 65 MHz above the target in band 10 at tt, so after the step the error keeps falling while the loop pulls the frequency in. Once the start was right, the loop bench's sign check failed at fast and slow_cold (doc/failures/loop-right-sign-offset.md).
