sar8 comparator outputs near balance: both outputs above vdd/2, lag of the loser, decision and reset times
.param vcm={vdd/2}
.options method=gear

Vdd vdd 0 {vdd}
* the inputs are altered as differences from vcm, because alter takes a value as printed
* with six digits, which would round 0.6 V + 10 uV to 10 uV steps
Vcm cm 0 {vcm}
Vinp inp cm 0
Vinn inn cm 0
Xdut inp inn clk outp outn vdd 0 sar8_comparator
Cloadp outp 0 5f
Cloadn outn 0 5f

* clk rises at 50 ps and falls about 50 ps after the outputs first differ by 0.8 vdd, as clkc
* does once the logic has taken a decision. The ramp holds clk low while the outputs reset.
Vrise rise 0 pulse(0 1 50p 20p 20p 100n 200n)
Bswing 0 ramp I = 10m*0.5*(1+tanh((abs(v(outp)-v(outn))-0.8*{vdd})/(0.02*{vdd})))
Cramp ramp 0 1p
Rramp ramp 0 1g
Bclk clk 0 V = {vdd}*v(rise)*0.5*(1-tanh((v(ramp)-0.5)/0.08))

* end of a run, with clk low and both outputs below 0.1 vdd
Bdone done 0 V = 0.5*(1+tanh((v(ramp)-0.9)/0.02))*0.5*(1+tanh((0.1*{vdd}-v(outp))/(0.01*{vdd})))*0.5*(1+tanh((0.1*{vdd}-v(outn))/(0.01*{vdd})))
Bspread spread 0 V = abs(v(xdut.latn)-v(xdut.latp))

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(xdut.latp) v(xdut.latn) v(done) v(spread)

op
let supply = v(vdd)
let half = supply/2
let lsb = 6.25m
let swinglevel = 0.8*supply
set halfvalue = "$&half"
set swingvalue = "$&swinglevel"
echo "supply_v $&supply"

* coarse balance point, a secant on latn - latp 190 ps after the clock edge, where it is still
* linear in the input. The bracket widens until latn - latp changes sign.
let a = -0.5m
let b = 0.5m
let widened = 0
let bracketed = 0
while widened lt 4
  foreach end 1 2
    if $end eq 1
      let x = a
    else
      let x = b
    end
    let vp = x/2
    let vn = -x/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.5p 250p
    let difference = v(xdut.latn) - v(xdut.latp)
    let last = difference[length(difference) - 1]
    set lastvalue = "$&last"
    destroy $curplot
    if $end eq 1
      let da = $lastvalue
    else
      let db = $lastvalue
    end
  end
  if da*db lt 0
    let bracketed = 1
    break
  end
  let a = 4*a
  let b = 4*b
  let widened = widened + 1
end
if bracketed eq 0
  echo "balance_failed no sign change of latn - latp up to $&b V"
  quit
end
let coarse = a - da*(b - a)/(db - da)
echo "balance_coarse_v $&coarse"

* fine balance point, regula falsi (Illinois) on latn - latp at the time when a run 10 uV
* below the coarse point reaches 50 mV
let h = 10u
let xa = coarse - h
let vp = xa/2
let vn = -xa/2
alter vinp dc = $&vp
alter vinn dc = $&vn
stop when v(spread) > 0.05
tran 0.5p 4n
delete all
let difference = v(xdut.latn) - v(xdut.latp)
let last = difference[length(difference) - 1]
let stoptime = time[length(time) - 1]
set lastvalue = "$&last"
set finetime = "$&stoptime"
destroy $curplot
let da = $lastvalue
if abs(da) lt 0.05
  echo "balance_failed latn - latp stays below 50 mV for 4 ns"
  quit
end
let reference = abs(da)
echo "balance_fine_time_s $finetime"
let step = 2*h
let fineruns = 0
let bracketed = 0
let kept = 0
let balance = xa
while fineruns lt 8
  if bracketed eq 0
    if da lt 0
      let x = xa + step
    else
      let x = xa - step
    end
    let step = 4*step
  else
    let x = xa - da*(xb - xa)/(db - da)
  end
  let vp = x/2
  let vn = -x/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.5p $finetime
  let difference = v(xdut.latn) - v(xdut.latp)
  let last = difference[length(difference) - 1]
  set lastvalue = "$&last"
  destroy $curplot
  let dx = $lastvalue
  echo "balance_step $&x $&dx"
  let fineruns = fineruns + 1
  let balance = x
  if abs(dx) lt 0.01*reference
    break
  end
  if bracketed eq 0
    if dx*da lt 0
      let bracketed = 1
      let xb = x
      let db = dx
    else
      let xa = x
      let da = dx
    end
  else
    if dx*da gt 0
      let xa = x
      let da = dx
      if kept eq 1
        let db = db/2
      end
      let kept = 1
    else
      let xb = x
      let db = dx
      if kept eq 2
        let da = da/2
      end
      let kept = 2
    end
  end
end
echo "balance_v $&balance $&dx $&reference"

* clocked runs, the table of inputs on both sides of the balance point and then a search of
* each window edge on the loser's peak by regula falsi (Illinois) to a bracket of 40 uV
set levelstext = "0.002 0.01 0.05 0.2 0.5 2 8 32"
compose levels values $levelstext
echo "lsb_v $&lsb"
echo "table_lsb $levelstext"
let ntable = 2*length(levels)
let inx = vector(2)*0
let inf = vector(2)*0
let inset = vector(2)*0
let outx = vector(2)*0 + 1
let outf = vector(2)*0
let outset = vector(2)*0
let lastend = vector(2)*0
let edgeruns = vector(2)*0
let tolerance = 40u
let side = 0
let task = 0

* meas prints its own "name = value" line, which would count as a figure, so its
* report goes to a file. A failed meas still reports its error on the console.
stop when v(done) > 0.5
while task lt 64
  let edge = 0
  if task lt ntable
    let level = levels[floor(task/2)]
    let x = (2*(task - 2*floor(task/2)) - 1)*level*lsb
  else
    let edge = 1
    while side lt 2
      if outset[side] eq 1 and outx[side] - inx[side] gt tolerance and edgeruns[side] lt 8
        break
      end
      let side = side + 1
    end
    if side ge 2
      break
    end
    * The loser's peak is close to linear in the log of the input near an edge. An estimate
    * next to an end of the bracket is moved 0.9 tolerance away from it, so the bracket closes.
    let m = (inx[side] + outx[side])/2
    if inset[side] eq 1
      let m = inx[side]*exp(ln(outx[side]/inx[side])*inf[side]/(inf[side] - outf[side]))
      if m lt inx[side] + 0.5*tolerance
        let m = inx[side] + 0.9*tolerance
      end
      if m gt outx[side] - 0.5*tolerance
        let m = outx[side] - 0.9*tolerance
      end
    end
    if m le inx[side] or m ge outx[side]
      let m = (inx[side] + outx[side])/2
    end
    let x = (2*side - 1)*m
    let edgeruns[side] = edgeruns[side] + 1
  end
  let vp = (balance + x)/2
  let vn = -(balance + x)/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let xmv = x*1e3
  set xvalue = "$&xmv"
  tran 0.5p 4n
  set finished = 0
  if vecmax(v(done)) gt 0.5
    set finished = 1
    meas tran tclk when v(clk)=$halfvalue rise=1 >> measures.log
    meas tran tclkf when v(clk)=$halfvalue fall=1 >> measures.log
    let dout = v(outp) - v(outn)
    let separation = abs(dout)
    meas tran tswing when separation=$swingvalue rise=1 >> measures.log
    meas tran dfall find dout at=tclkf >> measures.log
    if dfall gt 0
      set winner = p
      let outw = v(outp)
      let outl = v(outn)
    else
      set winner = n
      let outw = v(outn)
      let outl = v(outp)
    end
    meas tran tw when outw=$halfvalue rise=1 >> measures.log
    meas tran twf when outw=$halfvalue fall=1 from=tclkf >> measures.log
    meas tran peak max outl from=tclk to=tclkf >> measures.log
    let decision = (tw - tclk)*1e12
    let swing = (tswing - tclk)*1e12
    let reset = (twf - tclkf)*1e12
    set decisionvalue = "$&decision"
    set swingtime = "$&swing"
    set resetvalue = "$&reset"
    set peakvalue = "$&peak"
    set both = 0
    set lagvalue = "-"
    set highvalue = "-"
    if peak gt $halfvalue
      set both = 1
      meas tran tlr when outl=$halfvalue rise=1 >> measures.log
      meas tran tlf when outl=$halfvalue fall=1 from=tlr >> measures.log
      let lag = (tlr - tw)*1e12
      let high = (tlf - tlr)*1e12
      set lagvalue = "$&lag"
      set highvalue = "$&high"
    end
  end
  destroy $curplot
  if $finished eq 0
    echo "run $xvalue unresolved"
  else
    echo "run $xvalue $winner $both $decisionvalue $lagvalue $highvalue $peakvalue $swingtime $resetvalue"
    let s = x gt 0
    let m = abs(x)
    let f = $peakvalue - half
    if $both eq 1 and m gt inx[s]
      let inx[s] = m
      let inf[s] = f
      let inset[s] = 1
      if edge eq 1
        if lastend[s] eq 1
          let outf[s] = outf[s]/2
        end
        let lastend[s] = 1
      end
    end
    if $both eq 0 and m lt outx[s]
      let outx[s] = m
      let outf[s] = f
      let outset[s] = 1
      if edge eq 1
        if lastend[s] eq 2
          let inf[s] = inf[s]/2
        end
        let lastend[s] = 2
      end
    end
  end
  let task = task + 1
end
delete all
echo "clocked_runs $&task"
.endc
.end
