TROQ divider chain, stepped 2.0 to 3.0 GHz input
* ----------------------------------------------------------------------------
* divider.sp   divide-by-4 chain and converter testbench
* ----------------------------------------------------------------------------
* Simulated length 309 ns: 11 input steps of 48 periods each after settling
* (20 ns on the first step, 5 ns on the others), then three 8 ns idle steps.

.include cells/troq_div2.spice
.include cells/troq_c2c.spice

.csparam vsup = {vdd}
.param   vcm  = {vdd - 0.11}
.param   vin  = 0.4                 ; differential, peak to peak, at the sources

vdd      vdd    0    {vdd}
vbench   vb     0    {vdd}

* ---- buffer stand-in --------------------------------------------------------
* The input phase (in cycles) is a PWL written by the control section, so the
* frequency steps without a phase jump.
vph      ph     0    pwl(0 0 1n 1)
rph      ph     0    1meg
bsp      srcp   0    v = {vcm} + {vin/4}*sin(2*pi*v(ph))
bsn      srcn   0    v = {vcm} - {vin/4}*sin(2*pi*v(ph))
rsp      srcp   inp  200
rsn      srcn   inn  200
cmixp    inp    0    150f
cmixn    inn    0    150f

* ---- bias and test enable ---------------------------------------------------
* NBD is pulled to VSS for the idle steps, as the bias block does when the
* chain is off.
ibd      vb     nbd  pwl(0 50u 1 50u)
rbd      vb     nbd  1meg
xdiode   nbd    nbd  0     0    sg13_lv_nmos w=4u l=0.5u
xnbdoff  nbd    off  0     0    sg13_lv_nmos w=2u l=0.13u
voff     off    0    pwl(0 0 1 0)
vte      tes    0    pwl(0 {vdd} 1 {vdd})
rte      tes    te   1k

* ---- chain ------------------------------------------------------------------
xdiv1    inp  inn  q1p  q1n  nbd      vdd  0  troq_div2
xdiv2    q1p  q1n  q2p  q2n  nbd      vdd  0  troq_div2
xc2c     q2p  q2n  nbd  te   div4     vdd  0  troq_c2c
xwq1p    q1p  0    cparasitic c=5f
xwq1n    q1n  0    cparasitic c=5f
xwq2p    q2p  0    cparasitic c=5f
xwq2n    q2n  0    cparasitic c=5f
xwdiv4   div4 0    cparasitic c=10f          ; counter clock pin and route

.control
set num_threads=1
option method=gear reltol=1e-4

* ---- input steps ------------------------------------------------------------
compose freq values 2.0e9 2.1e9 2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9 2.8e9 2.9e9 3.0e9
let n      = length(freq)
let settle = 5e-9
let first  = 15e-9
let idle   = 8e-9
let seg    = vector(n + 4)*0
let cyc    = vector(n + 4)*0

let k = 0
while k < n
  let seg[k+1] = seg[k] + settle + 48/freq[k]
  if k = 0
    let seg[1] = seg[1] + first
  end
  let cyc[k+1] = cyc[k] + freq[k]*(seg[k+1] - seg[k])
  let k = k + 1
end
while k < n + 3
  let seg[k+1] = seg[k] + idle
  let cyc[k+1] = cyc[k] + 2.4e9*idle
  let k = k + 1
end

let points = vector(2*(n + 4))
let k = 0
while k < n + 4
  let points[2*k]   = seg[k]
  let points[2*k+1] = cyc[k]
  let k = k + 1
end
alter @vph[pwl] = points

* ---- idle steps -------------------------------------------------------------
* TE low first, then NBD at VSS as well, then TE high again with NBD at VSS.
let edge  = 100e-12
let telow = seg[n]
let tehi  = seg[n+2]
let nbdlo = seg[n+1]
let telow2 = telow + edge
let tehi2  = tehi + edge
let nbdlo2 = nbdlo + edge
alter @vte[pwl]  = [ 0 $&vsup $&telow $&vsup $&telow2 0 $&tehi 0 $&tehi2 $&vsup ]
alter @ibd[pwl]  = [ 0 50e-6 $&nbdlo 50e-6 $&nbdlo2 0 ]
alter @voff[pwl] = [ 0 0 $&nbdlo 0 $&nbdlo2 $&vsup ]

* ---- run --------------------------------------------------------------------
let tstop = seg[n+3]
save v(div4) i(vdd)
tran 1p $&tstop 0 10p

let tlast = time[length(time) - 1]
if tlast < tstop - 1e-12
  echo "error: transient stopped at $&tlast of $&tstop"
  quit 1
end

* ---- division check at each step --------------------------------------------
* Ten DIV4 periods must span 40 input periods to within half an input
* period, and DIV4 must reach both rails.
let half  = vsup/2
let pass  = vector(n)*0
let fails = 0
let k24   = -1
let idd   = -1
let duty  = -1

let k = 0
while k < n
  let f    = freq[k]
  let tfrom = seg[k] + settle
  if k = 0
    let tfrom = tfrom + first
  end
  let ttill = seg[k+1]
  let ta   = -1
  let tb   = -1
  let vhi  = -1
  let vlo  = 99
  meas tran ta  when v(div4)=$&half rise=1  td=$&tfrom
  meas tran tb  when v(div4)=$&half rise=11 td=$&tfrom
  meas tran vhi max v(div4) from=$&tfrom to=$&ttill
  meas tran vlo min v(div4) from=$&tfrom to=$&ttill
  let slip = 99
  if ta > 0 & tb > ta & tb < ttill
    let slip = (tb - ta)*f/40 - 1
  end
  if abs(slip) < 0.5/40 & vhi > 0.9*vsup & vlo < 0.1*vsup
    let pass[k] = 1
  end
  if f > 2.15e9 & f < 2.75e9 & pass[k] = 0
    let fails = fails + 1
  end

  if abs(f - 2.4e9) < 1e6 & pass[k] = 1
    let k24 = k
    let isup = 1
    meas tran isup avg i(vdd) from=$&ta to=$&tb
    if isup < 0
      let idd = -isup*1e3
    end
    let high = v(div4) gt half
    let share = -1
    meas tran share avg high from=$&ta to=$&tb
    if share >= 0
      let duty = share*100
    end
  end
  let ok = pass[k]
  echo "step $&f Hz: slip $&slip, DIV4 $&vlo to $&vhi V, pass $&ok"
  let k = k + 1
end

* ---- working range around 2.4 GHz -------------------------------------------
let fhi = -1
let flo = -1
if k24 >= 0
  let k = k24
  let j = k24 + 1
  while j < n
    if pass[j] = 0
      break
    end
    let k = j
    let j = j + 1
  end
  let fhi = freq[k]/1e9
  let k = k24
  let j = k24 - 1
  while j >= 0
    if pass[j] = 0
      break
    end
    let k = j
    let j = j - 1
  end
  let flo = freq[k]/1e9
end

* ---- idle levels ------------------------------------------------------------
let rest = vector(3)*0 - 99
let k = 0
while k < 3
  let tfrom = seg[n+k+1] - 4e-9
  let ttill = seg[n+k+1]
  let vmax = -99
  meas tran vmax max v(div4) from=$&tfrom to=$&ttill
  let rest[k] = vmax
  let k = k + 1
end

* ---- figures ----------------------------------------------------------------
echo "fail_points = $&fails"
if fhi > 0
  echo "range_hi_ghz = $&fhi"
  echo "range_lo_ghz = $&flo"
else
  echo "no working range: the 2.4 GHz step failed"
end
if idd > 0
  echo "idd_div_ma = $&idd"
end
if duty >= 0
  echo "div4_duty_pct = $&duty"
end
let v = rest[0]
if v > -9
  echo "div4_te_low_v = $&v"
end
let v = rest[1]
if v > -9
  echo "div4_idle_v = $&v"
end
let v = rest[2]
if v > -9
  echo "div4_nbd_low_v = $&v"
end
.endc

.end
