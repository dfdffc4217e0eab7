wake: whole muniir on transistors, power-down then enable with 100 mV differential DC

.include ../spice/muniir.spice
.include harness.spice

* supply and reference, the reference left on through power-down
Vdd vdd 0 {vdd}
Xref ibias 0 ref_sink

* source: 100 mV differential DC, common mode from vcm
Vsrcp srcp vcm 0.05
Vsrcn srcn vcm -0.05
Rsp srcp vinp 2.5k
Rsn srcn vinn 2.5k

* clock running throughout, en at 1 us
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkdrv clk_src clk vdd 0 clock_driver
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 1u 0 1.0001u {vdd})
Cready ready 0 50f

Xdut vinp vinn voutp voutn clk en rst_n ready ibias vcm vdd 0 muniir

* ADC samplers at 32 MHz
Vtrk trk_src 0 pulse(0 {vdd} 2n 100p 100p 15.425n 31.25n)
Xtrkdrv trk_src track vdd 0 clock_driver
Xadcp voutp track holdp vdd 0 adc_sampler
Xadcn voutn track holdn vdd 0 adc_sampler

.control
set num_threads=1
save v(track) v(holdp) v(holdn) v(vdd) i(Vdd) v(ready)
tran 0.25n 5u

* standby: supply current in power-down, reference on
meas tran idown avg i(Vdd) from=0.5u to=0.95u
let standby_ua = -idown * 1e6
echo "standby_ua = $&standby_ua"

* enable to ready at half the supply
meas tran vsup avg v(vdd) from=0.1u to=0.9u
let half = vsup / 2
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = (t_ready - 1.00005u) * 1e6
echo "ready_us = $&ready_us"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(track) v(holdp) v(holdn)
.endc
.end
