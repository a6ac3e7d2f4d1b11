* threshold: conversions of the loop bench stepped through the threshold of decision 7, one transient each
.include $ROOT/build/size/sar8.param
.include $ROOT/xschem/sar8_logic/sar8_logic_wiring.spice
.param period=20n edge=50p vcm=0.6
* the operating point of the logic's latches fails at ss and -40 C without a path
* to ground from every node; 1e12 Ohm lets source stepping finish
.options method=gear noinit rshunt=1e12

Vdd vdd 0 {vdd}

* one conversion after a first tracking phase: clk falls at 10 ns and rises at 20 ns
Vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* the logic, the comparator, their loads, the drivers and the residue from the input vin
.include $ROOT/benches/loop_circuit.spice

* the input in LSB, set by the control section before each transient
Vin vin 0 0

* the LSB of the sizes, which the control section compares with the lsb_uv that
* it prints the inputs in
Vlsb lsbref 0 {lsb_v*1e6}

.control
set num_threads=1
save v(vdd) v(lsbref) v(clk) v(clkc) v(ldone) v(ld7) v(ld6) v(ld5) v(ld4) v(ld3) v(ld2) v(ld1) v(ld0) v(xlogic.qp7) v(xlogic.qn7)
* a bisection step ends where a latch of decision 7's pair passes 1.08 V, 0.9 of
* the 1.2 V of the specification; qp7 set reads 128 or above
stop when v(xlogic.qp7) > 1.08
stop when v(xlogic.qn7) > 1.08
let lsb_uv = 6250
let range = 1
let low = -range
let high = range
let step_lsb = 0.1/lsb_uv
let centre = 0
let input = 0
echo "threshold bisection_range_lsb $&range"
echo "threshold lsb_uv $&lsb_uv"
echo "threshold step_uv 0.1"
echo "threshold conversions 31"

* twenty steps of bisection of decision 7 leave 2e-6 LSB, then 11 whole
* conversions step 0.1 uV from 0.5 uV below the middle to 0.5 uV above it. Each
* is a transient of its own from the same operating point. A bisection step that
* no latch of the pair ends runs to its end and is judged as a whole conversion on
* its code. The input is altered from a vector and kept in the plot const,
* because a string keeps six digits and destroy removes the transient's vectors.
let k = 0
while k < 31
  if k < 20
    let const.input = (const.low + const.high)/2
  else
    let const.input = const.centre + (k - 25)*const.step_lsb
  end
  alter vin dc = const.input
  tran 20p 21n 0 100p
  let half = v(vdd)[0]/2
  let points = length(time)
  let stopped = time[points-1] lt 20.95e-9
  if abs(v(lsbref)[0] - const.lsb_uv) > 1e-3
    let sized_uv = v(lsbref)[0]
    echo "threshold lsb_of_the_sizes_uv $&sized_uv"
  end
  let input_uv = const.input*const.lsb_uv

  * edges counted first, so that no measure is asked for an edge that is not there
  let above = v(clk) gt half
  let falls = floor(mean((above[0,points-2] - above[1,points-1]) gt 0)*(points-1) + 0.5)
  if stopped
    let decision = v(xlogic.qp7)[points-1] gt v(xlogic.qn7)[points-1]
    let stop_ps = -1
    if falls > 0
      meas tran t_fall when v(clk)=half fall=1
      let stop_ps = (time[points-1] - t_fall)*1e12
    end
    echo "bisect $&k $&input_uv $&decision $&stop_ps"
  else
    let word_d = 1*(v(ld0) gt half) + 2*(v(ld1) gt half) + 4*(v(ld2) gt half) + 8*(v(ld3) gt half) + 16*(v(ld4) gt half) + 32*(v(ld5) gt half) + 64*(v(ld6) gt half) + 128*(v(ld7) gt half)
    meas tran t_fall when v(clk)=half fall=1
    meas tran t_rise when v(clk)=half rise=1
    meas tran code find word_d at=20.9n
    let above = v(clkc) gt half
    let decisions = floor(mean((above[1,points-1] - above[0,points-2]) gt 0)*(points-1) + 0.5)
    let above = v(ldone) gt half
    let dones = floor(mean((above[1,points-1] - above[0,points-2]) gt 0)*(points-1) + 0.5)
    let done_ps = -1
    if dones > 0
      meas tran t_done when v(ldone)=half rise=1
      let done_ps = (t_done - t_fall)*1e12
    end
    let fall_ps = t_fall*1e12
    let rise_ps = t_rise*1e12
    let decision = code gt 127.5
    if k < 20
      echo "bisect_whole $&k $&input_uv $&code $&decisions $&dones $&fall_ps $&rise_ps $&done_ps"
    else
      let relative_nv = (const.input - const.centre)*const.lsb_uv*1000
      echo "sweep $&k $&input_uv $&relative_nv $&code $&decisions $&dones $&fall_ps $&rise_ps $&done_ps"
    end
  end
  if k < 20
    if decision
      let const.high = const.input
    else
      let const.low = const.input
    end
  end
  destroy $curplot
  if k = 19
    let centre = (low + high)/2
    let centre_uv = centre*lsb_uv
    echo "threshold centre_uv $&centre_uv"
    * the sweep runs whole conversions: the stops go, and with them the saves
    delete all
    save v(vdd) v(lsbref) v(clk) v(clkc) v(ldone) v(ld7) v(ld6) v(ld5) v(ld4) v(ld3) v(ld2) v(ld1) v(ld0)
  end
  let k = k + 1
end
echo "threshold end"
.endc
.end
