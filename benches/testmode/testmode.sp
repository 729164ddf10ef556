* buntune test mode: cold start, coupling wait, trim search by sar_trim in d_cosim
* ----------------------------------------------------------------------------
* testmode.sp    Trim search from a cold start, logic in the loop
* ----------------------------------------------------------------------------

.include $ROOT/design/biquad.spice
.include $ROOT/design/replica.spice
.include $ROOT/design/buntune.spice

.param fref   = 8k
.param tref   = {1/fref}
.param edge   = 1u
.param vtone  = 0.25m

* ---- Timing ---------------------------------------------------------------------
* test_en rises five coupling time constants of the test comparator after the
* supply ramp starts (24.5 ms each at tt), on a falling edge of ref. The search
* takes two periods of reset synchronizer, one to start and four steps of 28.
.param wait   = 122.5m
.param steps  = 4
.param length = {(3 + 28*steps + 3)*tref}
.csparam tstop = {wait + length}
.csparam twait = {wait}

* While the locked loop only waits for the coupling capacitors, the truncation
* error tolerance is relaxed to save time points. It is back at the system
* deck's value 4 ms (32 periods) before test_en, so the state that the search
* starts from is settled under the deck's own step control.
.param relax_start = 16m
.param relax_stop  = {wait - 4m}
.param relax_trtol = 30
.csparam tstart = {relax_start}
.csparam tend   = {relax_stop}
.csparam loose  = {relax_trtol}
.csparam every  = 1m

* ---- Supply and reference current ---------------------------------------------
vsup   vdd  0  pwl(0 0 100u {vdd})
iiref  0    iref  pwl(0 0 100u 20n)

* ---- Reference clock through its driver's impedance ----------------------------
vref   refsrc 0  pulse(0 {vdd} {tref/2} {edge} {edge} {tref/2-edge} {tref})
rref   refsrc ref  1k

* ---- Test tone, 1 mVpp in phase with ref from test_en on, 50 kohm in each leg ---
ecm    cm     0  vdd 0 0.5
vtone  srcp   cm  sin(0 {vtone} {fref} {wait+tref/2} 0 0)
etonen srcn   cm  srcp cm -1
rinp   srcp   inp  50k
rinn   srcn   inn  50k

* ---- Trim at code 8, test_en raised by the tester --------------------------------
rt3    vdd    trim3    10k
rt2    trim2  0        10k
rt1    trim1  0        10k
rt0    trim0  0        10k
vten   tensrc 0        pwl(0 0 {wait} 0 {wait+edge} {vdd})
rten   tensrc test_en  10k

* ---- Demodulator load -----------------------------------------------------------
cloadp outp   0  2p
cloadn outn   0  2p

* ---- Macro with the search logic ---------------------------------------------
.model sar_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/sar_trim.vvp"]

xdut vdd 0 inp inn outp outn ref iref trim3 trim2 trim1 trim0 test_en
+    code3 code2 code1 code0 done buntune_search

* Gear integration and the 2 us step limit as in the system deck.
.option klu method=gear
.control
set num_threads=1
* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is
* present, which multiplies the analog time points. The system deck's 7 is kept.
set xtrtol=7
save v(outp) v(outn) v(xdut.xplant.rbp_p) v(xdut.xplant.rbp_n) v(xdut.vctrl) v(xdut.refbuf)
save v(xdut.lead) v(xdut.az) v(test_en) v(code3) v(code2) v(code1) v(code0) v(done)

* stops every millisecond for progress and the tolerance window
let mark = every
stop when time > $&mark
tran 1u $&tstop 0 2u
while mark < tstop
  let now = time[length(time) - 1]
  echo "progress: $&now s"
  rusage elapsed tranpoints traniter
  if (now >= tstart) & (now < tend)
    set xtrtol = $&loose
  else
    set xtrtol = 7
  end
  let mark = mark + every
  delete all
  stop when time > $&mark
  resume
end

let vout = v(outp) - v(outn)
let replica = v(xdut.xplant.rbp_p) - v(xdut.xplant.rbp_n)
wrdata testmode.data vout replica v(xdut.vctrl) v(xdut.refbuf) v(xdut.lead) v(xdut.az) v(test_en) v(code3) v(code2) v(code1) v(code0) v(done)
echo "twait = $&twait"
rusage all
.endc
.end
