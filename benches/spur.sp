* reference spur from the VTUNE ripple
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
.include ../ip/vco.spice
.include ../ip/coil.spice

.param vdd=1.2 vdd33=3.3
.param vt=0.575 early=1.31n lag=0 enable=0 kick=0 vprobe=0.575

* supplies and code 7, which the ICP table gives band 10, the loop's band at tt
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 {vdd}
vi3 i3 0 0
vpre preset 0 0
xbias vbn ibcp vmid vbvar vdd33 vdd 0 bias
cwvbn vbn 0 150f $ wire

* reference from 50 ohm, square, starting at its mean
vref sref 0 pwl(0 0 25p -0.4 1.225n -0.4 1.275n 0.4 2.475n 0.4 2.525n -0.4) r=25p
rref sref refin 50
xrefbuf refin ref vdd 0 refbuf

* feedback through an inverter pair like the cml2cmos output
vfb sfb 0 pulse(0 {vdd} {early+lag} 40p 40p 1.21n 2.5n)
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

* pump and filter, precharged to vt
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vdd33 vdd 0 cp
vcharge out vcp 0
xlf vcp vtune 0 lf
cwup up 0 5f $ wire
cwdn dn 0 5f $ wire
cwout out 0 10f $ wire
cvaractor vtune 0 100f

* oscillator of band 8 on its own tuning node, off while the pump runs
xcoil tankp tankn vdd33 0 coil
xvco tankp tankn vtv 0 0 0 vdd en vbn vbvar psp psn drp drn vdd33 vdd 0 vco
ven en 0 {enable * vdd}
vprobe vset 0 {vprobe}
rprobe vset vtv 1k
cprobe vtv 0 1p
cwprobe vtv 0 20f $ wire
ikick tankn tankp pulse(0 {kick} 20p 10p 10p 30p)

* follower loads, estimates of the prescaler and driver inputs
cps psp 0 60f
cpsn psn 0 60f
cdr drp 0 60f
cdrn drn 0 60f

.ic v(vcp)={vt} v(out)={vt} v(xlf.n1)={vt} v(vtune)={vt}

* The bias loop and the VCO's bases find no operating point at ff, 3.465 V and -40 C unless VBN
* starts near its level, and at tt unless the VCO's tail and its base do too.
.nodeset v(vbn)=1.0 v(xvco.tail)=2.4 v(xvco.base)=1.1

* The buffer starts balanced with REF high, so the reference flip-flop starts cleared with its
* clock high, and d is held low at the operating point to keep REF from settling mid-rail.
.ic v(xrefbuf.d)=0 v(xpfd.un1)=0 v(xpfd.un2)={vdd} v(xpfd.un3)=0 v(xpfd.un4)={vdd} v(xpfd.qu)=0 v(xpfd.qub)={vdd}
.ic v(xpfd.dn1)={vdd} v(xpfd.dn2)={vdd} v(xpfd.dn3)={vdd} v(xpfd.dn4)=0 v(xpfd.qd)=0 v(xpfd.qdb)={vdd}
.options method=trap itl1=1000 itl6=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
rusage cputime

* local gain, 50 mV either side of vt, from six periods after 1 ns
alterparam enable = 1
alterparam kick = 2m
foreach level 0.525 0.625
  alterparam vprobe = $level
  reset
  tran 1.5p 1.75n 0 1.5p
  rusage cputime
  meas tran ta when v(tankp)=v(tankn) rise=1 td=1n
  meas tran tb when v(tankp)=v(tankn) rise=7 td=1n
  let frequency = 6 / (tb - ta)
  echo spur_frequency $level $&frequency
end
alterparam enable = 0
alterparam kick = 0

* lock offset, interpolated from the net charge of the third cycle at two offsets
alterparam lag = -20p
reset
tran 25p 8.9n 0 25p
rusage cputime
meas tran supply find v(vdd) at=0
let half = supply / 2
set half = "$&half"
meas tran ta when v(ref)=$half rise=3
let from = ta - 1.25n
let to = ta + 1.25n
meas tran charge integ i(vcharge) from=$&from to=$&to
set early_charge = "$&charge"
alterparam lag = 20p
reset
tran 25p 8.9n 0 25p
rusage cputime
meas tran tb when v(ref)=$half rise=3
let from = tb - 1.25n
let to = tb + 1.25n
meas tran charge integ i(vcharge) from=$&from to=$&to
let offset = -20p - $early_charge * 40p / (charge - $early_charge)
echo spur_charges $early_charge $&charge
echo spur_lock_offset $&offset
set offset = "$&offset"

* ripple over eight cycles after two to settle
alterparam lag = $offset
reset
tran 20p 26.4n 0 20p
rusage cputime
wrdata ripple.txt v(vtune)

* ngspice's rusage gives elapsed time, so the process's own CPU time is read from /proc by a child of the shell
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split(); comm = lambda p: open('/proc/%d/comm' % p).read().strip(); p = os.getppid(); p = p if comm(p) == 'ngspice' else int(stat(p)[1]); assert comm(p) == 'ngspice'; s = stat(p); print(chr(10) + 'bench_cpu_s', chr(61), '%.1f' % ((int(s[11]) + int(s[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
