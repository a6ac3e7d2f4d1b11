* loop: the self-timed SAR logic with the comparator's own netlist, the first residue swept over the comparator's window
.include $ROOT/build/size/sar8.param
.include $ROOT/xschem/sar8_logic/sar8_logic_wiring.spice
.param period=20n edge=50p vcm=0.6
* the operating point of the logic's latches fails at ss and -40 C without a path
* to ground from every node; 1e12 Ohm lets source stepping finish
.options method=gear noinit rshunt=1e12

Vdd vdd 0 {vdd}

* clk starts high, so the run begins with a tracking phase; falling edge K is at
* 10 ns + (K-1) x 20 ns
Vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* the logic, the comparator, their loads, the drivers and the residue from the input vin
.include $ROOT/benches/loop_circuit.spice

* input of each conversion in LSB: a base that the control section sets, plus the
* sweep when Vsweeping is 1; the sweep steps 0.05 LSB from -0.3 to +0.3 and changes
* in the middle of the tracking phase before each conversion
Vbase base 0 0
Vsweeping sweeping 0 0
Vsweep sweep 0 pwl(0n -0.30 25n -0.30 25.01n -0.25
+ 45n -0.25 45.01n -0.20 65n -0.20 65.01n -0.15
+ 85n -0.15 85.01n -0.10 105n -0.10 105.01n -0.05
+ 125n -0.05 125.01n 0.00 145n 0.00 145.01n 0.05
+ 165n 0.05 165.01n 0.10 185n 0.10 185.01n 0.15
+ 205n 0.15 205.01n 0.20 225n 0.20 225.01n 0.25
+ 245n 0.25 245.01n 0.30
+ )
Bvin vin 0 V={v(base) + v(sweeping)*v(sweep)}

.control
set num_threads=1
save v(vdd) v(clk) v(clkc) v(outp) v(outn) v(vin) v(res) v(ldone)
+ v(ld7) v(ld6) v(ld5) v(ld4) v(ld3) v(ld2) v(ld1) v(ld0)
set range = 1
set low = -$range
set high = $range
echo "loop bisection_range_lsb $range"

* offset by bisection of decision 7 in the loop itself, the sweep off; the output
* that passes vdd/2 first is the decision, because near balance both can rise.
* Nine steps leave 0.004 LSB against the sweep's step of 0.05 LSB.
repeat 9
  let middle = ($low + $high) / 2
  set middlevalue = "$&middle"
  alter vbase dc = $&middle
  tran 20p 12n 0 100p
  let half = v(vdd)[0]/2
  let top = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  let lead = v(outp) - v(outn)
  meas tran t_first when top=half rise=1 from=5n
  meas tran lead_first find lead at=t_first
  echo "bisect $middlevalue $&lead_first"
  if lead_first gt 0
    set high = "$middlevalue"
  else
    set low = "$middlevalue"
  end
  destroy $curplot
end
let offset = ($low + $high) / 2
set offsetvalue = "$&offset"
echo "loop offset_lsb $offsetvalue"

* the sweep around the offset, one conversion per step
alter vbase dc = $offsetvalue
alter vsweeping dc = 1
echo "loop conversions 13"
tran 20p 270.2n 0 100p
let half = v(vdd)[0]/2
let word_d = 1*(v(ld0) gt half) + 2*(v(ld1) gt half) + 4*(v(ld2) gt half) + 8*(v(ld3) gt half) + 16*(v(ld4) gt half) + 32*(v(ld5) gt half) + 64*(v(ld6) gt half) + 128*(v(ld7) gt half)

* every falling edge of clk with the input and the code read there, and the
* rising edge that ends each conversion
let k = 1
while k <= 14
  meas tran t_fall when v(clk)=half fall=$&k
  meas tran input find v(vin) at=$&t_fall
  meas tran code find word_d at=$&t_fall
  let t_ps = t_fall*1e12
  echo "fall $&k $&t_ps $&input $&code"
  if k <= 13
    meas tran t_rise when v(clk)=half rise=$&k
    let t_ps = t_rise*1e12
    echo "rise $&k $&t_ps"
  end
  let k = k + 1
end

* every rising edge of clkc and of done, counted first so that no measure is asked
* for an edge that is not there
let above = v(clkc) gt half
let points = length(above)
let edges = floor(mean((above[1,points-1] - above[0,points-2]) gt 0)*(points-1) + 0.5)
echo "loop clkc_edges $&edges"
let k = 1
while k <= edges
  meas tran t_edge when v(clkc)=half rise=$&k
  let t_ps = t_edge*1e12
  echo "clkc $&t_ps"
  let k = k + 1
end
let above = v(ldone) gt half
let edges = floor(mean((above[1,points-1] - above[0,points-2]) gt 0)*(points-1) + 0.5)
echo "loop done_edges $&edges"
let k = 1
while k <= edges
  meas tran t_edge when v(ldone)=half rise=$&k
  let t_ps = t_edge*1e12
  echo "done $&t_ps"
  let k = k + 1
end
echo "loop end"
.endc
.end
