* pump static phase error
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/refbuf.spice
.include ../ip/pfd.spice
.include ../ip/cp.spice
.include ../ip/lf.spice
.include ../ip/bias.spice

.param vdd=1.2 vdd33=3.3
.param vt=0.575 early=1.31n lag1=-40p lag2=-13p lag3=13p lag4=40p

* supplies, preset level and code 7, which the ICP table gives band 10, the loop's band at tt
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 {vdd}
vi3 i3 0 0
vpre preset 0 0

* pump bias and vmid from the bias block
xbias vbn ibcp vmid vbvar vdd33 vdd 0 bias
cwvbn vbn 0 150f $ wire
cwibcp ibcp 0 20f $ wire
cwvmid vmid 0 20f $ wire
cwvbvar vbvar 0 20f $ wire

* reference from 50 ohm
* Square edges keep the buffer's self-bias drift out of the offset, and the source starts at its
* mean so that the coupling capacitor begins charged to its running value.
vref sref 0 pwl(0 0 25p -0.4 1.225n -0.4 1.275n 0.4 2.475n 0.4 2.525n -0.4) r=25p
rref sref refin 50
xrefbuf refin ref vdd 0 refbuf

* feedback through an inverter pair like the cml2cmos output
vfb sfb 0 pwl(0 0
+ {early+lag1} 0 {early+lag1+40p} {vdd} {early+lag1+1.25n} {vdd} {early+lag1+1.29n} 0
+ {2.5n+early+lag1} 0 {2.5n+early+lag1+40p} {vdd} {2.5n+early+lag1+1.25n} {vdd} {2.5n+early+lag1+1.29n} 0
+ {5.0n+early+lag2} 0 {5.0n+early+lag2+40p} {vdd} {5.0n+early+lag2+1.25n} {vdd} {5.0n+early+lag2+1.29n} 0
+ {7.5n+early+lag2} 0 {7.5n+early+lag2+40p} {vdd} {7.5n+early+lag2+1.25n} {vdd} {7.5n+early+lag2+1.29n} 0
+ {10.0n+early+lag3} 0 {10.0n+early+lag3+40p} {vdd} {10.0n+early+lag3+1.25n} {vdd} {10.0n+early+lag3+1.29n} 0
+ {12.5n+early+lag3} 0 {12.5n+early+lag3+40p} {vdd} {12.5n+early+lag3+1.25n} {vdd} {12.5n+early+lag3+1.29n} 0
+ {15.0n+early+lag4} 0 {15.0n+early+lag4+40p} {vdd} {15.0n+early+lag4+1.25n} {vdd} {15.0n+early+lag4+1.29n} 0
+ {17.5n+early+lag4} 0 {17.5n+early+lag4+40p} {vdd} {17.5n+early+lag4+1.25n} {vdd} {17.5n+early+lag4+1.29n} 0)
rfb sfb f1 200
xf1n f2 f1 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xf1p f2 f1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xf2n fb f2 0 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xf2p fb f2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* div4 clock inputs
xlrn lr ref 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xlrp lr ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
xlfn lf fb 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xlfp lf fb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
cwref ref 0 15f $ wire
cwfb fb 0 15f $ wire

* pump into the loop filter, precharged to vt
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vdd33 vdd 0 cp
vcharge out vcp 0
xlf vcp vtune 0 lf
cwup up 0 5f $ wire
cwdn dn 0 5f $ wire
cwout out 0 10f $ wire
cvaractor vtune 0 100f

.ic v(vcp)={vt} v(out)={vt} v(xlf.n1)={vt} v(vtune)={vt}

* The buffer starts balanced with REF high, so the reference flip-flop starts cleared with its
* clock high, and d is held low at the operating point to keep REF from settling mid-rail.
.ic v(xrefbuf.d)=0 v(xpfd.un1)=0 v(xpfd.un2)={vdd} v(xpfd.un3)=0 v(xpfd.un4)={vdd} v(xpfd.qu)=0 v(xpfd.qub)={vdd}
.ic v(xpfd.dn1)={vdd} v(xpfd.dn2)={vdd} v(xpfd.dn3)={vdd} v(xpfd.dn4)=0 v(xpfd.qd)=0 v(xpfd.qdb)={vdd}
.options method=trap itl1=1000 itl6=200

* Each offset runs for two cycles, and the charge is taken over the second.
.control
set num_threads=1
option numdgt=8
rusage cputime

* Align FB with REF at the PFD, since the two paths differ by up to 25 ps over the corners. The
* second cycle, which is measured here, runs at lag1.
tran 25p 4.5n 0 25p
rusage cputime
meas tran supply find v(vdd) at=0
let half = supply / 2
meas tran tref when v(ref)=$&half rise=2
meas tran tfb when v(fb)=$&half rise=2
let centre = 1.31n - tfb + tref - 40p
set centre = "$&centre"

foreach level 0.30 0.575 0.85
  alterparam vt = $level
  alterparam early = $centre
  reset
  tran 25p 20.4n 0 25p
  rusage cputime
  meas tran supply find v(vdd) at=0
  let half = supply / 2
  foreach cycle 2 4 6 8
    meas tran tref when v(ref)=$&half rise=$cycle
    meas tran tfb when v(fb)=$&half rise=$cycle
    let from = tref - 1.25n
    let to = tref + 1.25n
    meas tran charge integ i(vcharge) from=$&from to=$&to
    let lag = tfb - tref
    echo pump_charge $level $&lag $&charge
  end
end

* ngspice's rusage gives elapsed time, so the process's own CPU time is read from /proc by a child of the shell
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split(); comm = lambda p: open('/proc/%d/comm' % p).read().strip(); p = os.getppid(); p = p if comm(p) == 'ngspice' else int(stat(p)[1]); assert comm(p) == 'ngspice'; s = stat(p); print(chr(10) + 'bench_cpu_s', chr(61), '%.1f' % ((int(s[11]) + int(s[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
