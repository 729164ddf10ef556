* comparator clock mode, coupling corner, input load and current
* ----------------------------------------------------------------------------
* comparator_vco.sp    Clock-mode toggling, AC corner, bp load
* ----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------
.param amp=60m freq=8k ten=0 acmag=0
.param idrive={amp/2*sqrt(4e-12+(6.2832*freq*12p)**2)}
vdd    vdd  0    {vdd}
vbp    vbp  0    dc 0.9 ac {acmag}
ipos   0    inp  sin(0 {idrive} {freq})
ineg   ref  0    sin(0 {idrive} {freq})
vsense ref  0    0
fneg   0    inn  vsense 1
rpos   inp  vpos 0.5meg
cpos   inp  vpos 12p
rneg   inn  vneg 0.5meg
cneg   inn  vneg 12p
* AC drive for the load measurement, shorted in the transient
vpos   vpos vbp  dc 0 ac 0.5
vneg   vneg vbp  dc 0 ac -0.5

* ---- bias and controls -----------------------------------------------------
ibias  bias 0    10n
vtest  ten  0    {ten*vdd}
vaz    az   0    0

* ---- device under test -----------------------------------------------------
xdut   inp inn out bias ten az hold vdd 0 comparator
cload  out  0    5f

.control
set num_threads=1

* coupling corner and bp load in both modes
* The source resistors are shorted for AC by driving vpos and vneg directly.
alter rpos 1
alter rneg 1
foreach mode 0 1
  alterparam ten = $mode
  reset
  ac dec 20 0.01 100k
  let gain = mag(v(xdut.gp,xdut.gn)/v(vpos,vneg))
  meas ac corner when gain=0.7071 rise=1
  let yin = -i(vpos)/0.5
  let cin = imag(yin)/(2*3.14159265*frequency)*1e15
  let gin = real(yin)*1e12
  meas ac cin8k find cin at=8k
  meas ac gin8k find gin at=8k
  echo "corner_hz_mode$mode = $&corner"
  echo "cin_ff_mode$mode = $&cin8k"
  echo "gin_ps_mode$mode = $&gin8k"
end
alter rpos 0.5meg
alter rneg 0.5meg
alterparam ten = 0
reset

* clock mode at the ends of amplitude and frequency
foreach a 30m 60m
  foreach f 4k 12k
    alterparam amp = $a
    alterparam freq = $f
    reset
    tran 20n 1.1m 0 50n
    meas tran t1 when v(out)=0.9 rise=2
    meas tran t2 when v(out)=0.9 rise=4
    meas tran tf when v(out)=0.9 fall=3
    meas tran x1 when v(inp)=v(inn) rise=2
    meas tran x2 when v(inp)=v(inn) rise=4
    meas tran iclk avg i(vdd) from=t1 to=t2
    let period_error = ((t2-t1)/(x2-x1) - 1)*100
    let duty = (tf-t1)/((t2-t1)/2)
    let idd = -iclk*1e9
    echo "period_error_pct_$f$a = $&period_error"
    echo "duty_$f$a = $&duty"
    echo "idd_clock_na_$f$a = $&idd"
  end
end
.endc
.end
