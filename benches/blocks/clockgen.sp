clockgen: phase gaps, edges, reopened phases, power and idle current on the drawn kernel
.include ../../spice/clockgen.spice
.include ../../spice/wire_loads.spice
.include ../../spice/kernel.spice
Vdd vdd 0 {vdd}
Vclkbuf vclk 0 {vdd}
Vload vload 0 {vdd}
Vcm vcm 0 {vdd/3}
Vlow low 0 0

* 160 MHz clock, 100 ps edges, through two inverters
Vsrc clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xbuf1 clk_src clk_mid vclk 0 inv
Xbuf2 clk_mid clk vclk 0 inv

* run from the sequencer flop, 0.4 ns after the ninth rising clk edge
Vrun run 0 pwl(0 0 51.4n 0 51.5n {vdd})

Xdut clk run p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b
+ p2s1 p2s1_b p2s0 p2s0_b p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b vdd 0 clockgen

* estimated wire from the generator to the kernel's edge
Xwires p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b 0 phase_wires

* The drawn kernel is the load: signoff puts its extraction here, so every phase
* line carries its own switch gates, wiring and coupling to the other lines. The
* signal nodes are held at vcm, precharge and pair shorts are off, the mode gates
* are on as in the 1 MHz mode, and the kernel's wells sit on vload so that i(Vdd)
* is the generator's alone.
Xker vcm vcm vcm vcm p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b
+ p2s1 p2s1_b p2s0 p2s0_b p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b
+ low vload low vload vload low vcm vload 0 kernel

* floating rotating and history nodes start at vcm
.ic v(xker.ra0)={vdd/3} v(xker.rb0)={vdd/3} v(xker.ra1)={vdd/3} v(xker.rb1)={vdd/3}
+ v(xker.ra2)={vdd/3} v(xker.rb2)={vdd/3} v(xker.ra3)={vdd/3} v(xker.rb3)={vdd/3}
+ v(xker.ra4)={vdd/3} v(xker.rb4)={vdd/3}
+ v(xker.ch1p)={vdd/3} v(xker.ch1n)={vdd/3} v(xker.ch2p)={vdd/3} v(xker.ch2n)={vdd/3}

.control
set num_threads=1
option klu
save v(vdd) i(vdd) v(p0s1) v(p0s1_b) v(p0s0) v(p0s0_b) v(p1s1) v(p1s1_b) v(p1s0) v(p1s0_b)
+ v(p2s1) v(p2s1_b) v(p2s0) v(p2s0_b) v(p3s1) v(p3s1_b) v(p3s0) v(p3s0_b)
+ v(p4s1) v(p4s1_b) v(p4s0) v(p4s0_b)
tran 20p 323n

* Slot k starts at the rising clk edge at 57.3 ns + k 6.25 ns. Slots 0 to 4
* belong to p0s0 to p4s0, slots 5 to 9 to p0s1 to p4s1, and so on.
set phases = ( p0s0 p1s0 p2s0 p3s0 p4s0 p0s1 p1s1 p2s1 p3s1 p4s1 )
let vsup = mean(v(vdd))
let vhalf = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let failures = 0

* gaps between neighbouring slots, taken for the pair of each switch gate
let gap_min = 1
let gap_max = 0
let k = 1
repeat 41
  let jprev = k - 1 - 10*floor((k-1)/10) + 1
  let jnext = k - 10*floor(k/10) + 1
  let nprev = floor((k-1)/10) + 1
  let nnext = floor(k/10) + 1
  set prev = $phases[$&jprev]
  set next = $phases[$&jnext]
  let t_fall = -1
  let b_rise = -1
  let t_rise = -1
  let b_fall = -1
  meas tran t_fall when v($prev)=$&vhalf fall=$&nprev
  meas tran b_rise when v({$prev}_b)=$&vhalf rise=$&nprev
  meas tran t_rise when v($next)=$&vhalf rise=$&nnext
  meas tran b_fall when v({$next}_b)=$&vhalf fall=$&nnext
  if t_fall < 0 or b_rise < 0 or t_rise < 0 or b_fall < 0
    let failures = failures + 1
  else
    let gap = t_rise - t_fall
    if b_fall - b_rise < gap
      let gap = b_fall - b_rise
    end
    if t_rise - b_rise < gap
      let gap = t_rise - b_rise
    end
    if b_fall - t_fall < gap
      let gap = b_fall - t_fall
    end
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
  end
  let k = k + 1
end

* 10 to 90 % edges of every pulse on both nets
let edge_max = 0
let k = 0
repeat 42
  let j = k - 10*floor(k/10) + 1
  let n = floor(k/10) + 1
  set net = $phases[$&j]
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  meas tran e1 trig v($net) val=$&vlow rise=$&n targ v($net) val=$&vhigh rise=$&n
  meas tran e2 trig v($net) val=$&vhigh fall=$&n targ v($net) val=$&vlow fall=$&n
  meas tran e3 trig v({$net}_b) val=$&vhigh fall=$&n targ v({$net}_b) val=$&vlow fall=$&n
  meas tran e4 trig v({$net}_b) val=$&vlow rise=$&n targ v({$net}_b) val=$&vhigh rise=$&n
  if e1 < 0 or e2 < 0 or e3 < 0 or e4 < 0
    let failures = failures + 1
  else
    let edges = vector(4)
    let edges[0] = e1
    let edges[1] = e2
    let edges[2] = e3
    let edges[3] = e4
    if vecmax(edges) > edge_max
      let edge_max = vecmax(edges)
    end
  end
  let k = k + 1
end

* Every rise past 10 % of a true net (fall past 90 % of a complement) before
* slot 42 counts, so a glitch that only starts to open a switch is a reopening.
let t_end = 57.3n + 42*6.25n
let inside = time lt t_end
let reopened = 0
let j = 1
repeat 10
  set net = $phases[$&j]
  let expected = 4
  if j < 3
    let expected = 5
  end
  let on = (v($net) gt vlow)*inside
  let steps = on[1,length(on)-1] - on[0,length(on)-2]
  let rises = mean(steps gt 0)*length(steps)
  let on_b = (v({$net}_b) lt vhigh)*inside
  let steps_b = on_b[1,length(on_b)-1] - on_b[0,length(on_b)-2]
  let falls = mean(steps_b gt 0)*length(steps_b)
  if rises > expected
    let reopened = reopened + rises - expected
  end
  if falls > expected
    let reopened = reopened + falls - expected
  end
  if rises < expected or falls < expected
    let failures = failures + 1
  end
  let j = j + 1
end

* first phase after run, a full slot less the gap
let first_on = -1
let first_off = -1
meas tran first_on when v(p0s0)=$&vhalf rise=1
meas tran first_off when v(p0s0)=$&vhalf fall=1
if first_on < 0 or first_off < 0
  let failures = failures + 1
end

* power over slots 10 to 29, two whole pairs of journeys
let supply = -v(vdd)*i(vdd)
let power = -1
meas tran power avg supply from=119.8n to=244.8n
* idle supply over six whole clock periods before run, so that the clock gate's
* capacitive currents cancel
let idle = -1
meas tran idle avg i(vdd) from=13.5n to=51n
if power < 0
  let failures = failures + 1
end

let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let edge_max_ps = edge_max*1e12
let first_width_ns = (first_off - first_on)*1e9
let power_mw = power*1e3
let idle_ua = -idle*1e6
echo "measure_failures = $&failures"
if failures = 0
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "edge_max_ps = $&edge_max_ps"
  echo "reopened = $&reopened"
  echo "first_width_ns = $&first_width_ns"
  echo "power_mw = $&power_mw"
  echo "idle_ua = $&idle_ua"
end

* run statistics, read by muniir.cputime
rusage all
.endc
.end
