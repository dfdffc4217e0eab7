sequencer: wake through d_cosim and the transistor pin drivers
.include ../../spice/sequencer.spice

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vrst rst_n 0 {vdd}
Ven en 0 PULSE(0 {vdd} 0.2u 100p 100p 10u 20u)
Vbw bw 0 {vdd}

* clock, shaped by two bench inverters
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 3.025n 6.25n)
xclk1 clk_src clk_mid vdd 0 inv
xclk2 clk_mid clk vdd 0 inv

xdut clk rst_n en bw clk_on run short short_b pre pre_b div_en bias_en ready wide mode vdd 0 sequencer

* the kernel's share_tg and mode_tg gates, the divider's inputs, wire and pin loads
xshare1 cm cm short short_b vdd 0 share_tg
xshare2 cm cm short short_b vdd 0 share_tg
xshare3 cm cm short short_b vdd 0 share_tg
xpre1 cm cm pre pre_b vdd 0 share_tg
xpre2 cm cm pre pre_b vdd 0 share_tg
xpre3 cm cm pre pre_b vdd 0 share_tg
xpre4 cm cm pre pre_b vdd 0 share_tg
xpre5 cm cm pre pre_b vdd 0 share_tg
xpre6 cm cm pre pre_b vdd 0 share_tg
xmode1 cm cm mode wide vdd 0 mode_tg
xmode2 cm cm mode wide vdd 0 mode_tg
xmode3 cm cm mode wide vdd 0 mode_tg
xmode4 cm cm mode wide vdd 0 mode_tg
xmode5 cm cm mode wide vdd 0 mode_tg
xmode6 cm cm mode wide vdd 0 mode_tg
xdiv div_en pre vdiv vdd 0 divider
Cclk_on clk_on 0 30f
Crun run 0 10f
Cshort short 0 20f
Cshort_b short_b 0 20f
Cpre pre 0 30f
Cpre_b pre_b 0 30f
Cdiv_en div_en 0 50f
Cbias_en bias_en 0 50f
Cready ready 0 50f
Cwide wide 0 30f
Cmode mode 0 30f

* wake time
.meas tran ready_s TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ready) VAL={vdd/2} RISE=1
.meas tran ready_us PARAM='ready_s*1e6'

* levels in each state (down to 0.19 us, precharge 0.25 to 0.43 us, running from 0.5 us, ready from 2.0 us)
* run is high in precharge too
.meas tran run_low_v MAX v(run) FROM=20n TO=0.19u
.meas tran run_high_v MIN v(run) FROM=0.25u TO=2.25u
.meas tran short_high_v MIN v(short) FROM=20n TO=0.43u
.meas tran short_low_v MAX v(short) FROM=0.5u TO=2.25u
.meas tran short_b_low_v MAX v(short_b) FROM=20n TO=0.43u
.meas tran short_b_high_v MIN v(short_b) FROM=0.5u TO=2.25u
.meas tran pre_high_v MIN v(pre) FROM=0.25u TO=0.43u
.meas tran pre_low_down MAX v(pre) FROM=20n TO=0.19u
.meas tran pre_low_run MAX v(pre) FROM=0.5u TO=2.25u
.meas tran pre_low_v PARAM='max(pre_low_down, pre_low_run)'
.meas tran pre_b_low_v MIN v(pre_b) FROM=0.25u TO=0.43u
.meas tran pre_b_high_down MIN v(pre_b) FROM=20n TO=0.19u
.meas tran pre_b_high_run MIN v(pre_b) FROM=0.5u TO=2.25u
.meas tran pre_b_high_v PARAM='min(pre_b_high_down, pre_b_high_run)'
.meas tran div_en_low_v MAX v(div_en) FROM=20n TO=0.19u
.meas tran div_en_high_v MIN v(div_en) FROM=0.25u TO=2.25u
.meas tran bias_en_low_v MAX v(bias_en) FROM=20n TO=0.19u
.meas tran bias_en_high_v MIN v(bias_en) FROM=0.25u TO=2.25u
.meas tran ready_low_v MAX v(ready) FROM=20n TO=1.93u
.meas tran ready_high_v MIN v(ready) FROM=2.0u TO=2.25u

* worst distance of any pin from its rail, in percent of the supply
.meas tran level_err_pct PARAM='100/vdd*max(max(max(max(vdd-run_high_v, run_low_v), max(vdd-short_high_v, short_low_v)), max(max(vdd-short_b_high_v, short_b_low_v), max(vdd-pre_high_v, pre_low_v))), max(max(max(vdd-pre_b_high_v, pre_b_low_v), max(vdd-div_en_high_v, div_en_low_v)), max(max(vdd-bias_en_high_v, bias_en_low_v), max(vdd-ready_high_v, ready_low_v))))'

* the mode pair, with bw high: wide low and mode high until precharge ends
.meas tran wide_low_v MAX v(wide) FROM=20n TO=0.43u
.meas tran wide_high_v MIN v(wide) FROM=0.5u TO=2.25u
.meas tran mode_high_v MIN v(mode) FROM=20n TO=0.43u
.meas tran mode_low_v MAX v(mode) FROM=0.5u TO=2.25u
.meas tran mode_level_err_pct PARAM='100/vdd*max(max(vdd-wide_high_v, wide_low_v), max(vdd-mode_high_v, mode_low_v))'

* edges, 10 to 90 %, on the heaviest driver pair and the gated clock
.meas tran pre_rise TRIG v(pre) VAL={0.1*vdd} RISE=1 TARG v(pre) VAL={0.9*vdd} RISE=1
.meas tran pre_fall TRIG v(pre) VAL={0.9*vdd} FALL=1 TARG v(pre) VAL={0.1*vdd} FALL=1
.meas tran pre_b_rise TRIG v(pre_b) VAL={0.1*vdd} RISE=1 TARG v(pre_b) VAL={0.9*vdd} RISE=1
.meas tran pre_b_fall TRIG v(pre_b) VAL={0.9*vdd} FALL=1 TARG v(pre_b) VAL={0.1*vdd} FALL=1
.meas tran clk_on_rise TRIG v(clk_on) VAL={0.1*vdd} RISE=10 TARG v(clk_on) VAL={0.9*vdd} RISE=10
.meas tran clk_on_fall TRIG v(clk_on) VAL={0.9*vdd} FALL=10 TARG v(clk_on) VAL={0.1*vdd} FALL=10
.meas tran pre_rise_ps PARAM='pre_rise*1e12'
.meas tran pre_fall_ps PARAM='pre_fall*1e12'
.meas tran pre_b_rise_ps PARAM='pre_b_rise*1e12'
.meas tran pre_b_fall_ps PARAM='pre_b_fall*1e12'
.meas tran clk_on_rise_ps PARAM='clk_on_rise*1e12'
.meas tran clk_on_fall_ps PARAM='clk_on_fall*1e12'

* the mode pair's edges, and their delay from the clock edge that ends precharge
* That edge is the 43rd rise of clk_on (two in the synchroniser, one into
* precharge and 40 precharge cycles). pre falls on the same edge, so its delay
* shows that the count found it.
.meas tran wide_rise TRIG v(wide) VAL={0.1*vdd} RISE=1 TARG v(wide) VAL={0.9*vdd} RISE=1
.meas tran mode_fall TRIG v(mode) VAL={0.9*vdd} FALL=1 TARG v(mode) VAL={0.1*vdd} FALL=1
.meas tran wide_delay TRIG v(clk_on) VAL={vdd/2} RISE=43 TARG v(wide) VAL={vdd/2} RISE=1
.meas tran mode_delay TRIG v(clk_on) VAL={vdd/2} RISE=43 TARG v(mode) VAL={vdd/2} FALL=1
.meas tran pre_end_delay TRIG v(clk_on) VAL={vdd/2} RISE=43 TARG v(pre) VAL={vdd/2} FALL=1
.meas tran wide_rise_ps PARAM='wide_rise*1e12'
.meas tran mode_fall_ps PARAM='mode_fall*1e12'
.meas tran wide_delay_ps PARAM='wide_delay*1e12'
.meas tran mode_delay_ps PARAM='mode_delay*1e12'
.meas tran pre_end_delay_ps PARAM='pre_end_delay*1e12'

.control
set num_threads=1
* Steps up to 0.5 ns between edges. A 20 ps ceiling cost 2.4 times the CPU time, and
* against it the pin edges move by 0.3 ps at most and the gated clock's by 1.8 ps.
tran 20p 2.25u 0 0.5n

* clk_on edges while en is low
let half = v(vdd)[0] / 2
let points = length(time)
let idle = (time lt 0.19u) * (v(clk_on) gt half)
let steps = abs(idle[1, points - 1] - idle[0, points - 2])
let clk_on_idle = mean(steps) * (points - 1)
echo "clk_on_idle = $&clk_on_idle"

* run statistics, read by muniir.cputime
rusage all
quit
.endc
.end
