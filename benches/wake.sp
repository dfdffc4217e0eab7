wake: whole muniir on transistors, power-down then enable with 100 mV differential DC

.include ../spice/muniir.spice
.include harness.spice

* supply and reference, the reference left on through power-down
Vdd vdd 0 {vdd}
* bench drivers on their own supply, so that i(Vdd) is the macro's alone
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source: 100 mV differential DC, common mode from vcm
Vsrcp srcp vcm 0.05
Vsrcn srcn vcm -0.05
Rsp srcp vinp 2.5k
Rsn srcn vinn 2.5k

* clock running throughout, en high from 0.5 us to 4.0 us
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkdrv clk_src clk vdrv 0 clock_driver
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 0.5u 0 0.5001u {vdd} 4.0u {vdd} 4.0001u 0)
Cready ready 0 50f
* the 1 MHz mode
Vbw bw 0 0

Xdut vinp vinn voutp voutn clk en bw rst_n ready ibias vcm vdd 0 muniir

* ADC samplers at 32 MHz
Vtrk trk_src 0 pulse(0 {vdd} 2n 100p 100p 15.425n 31.25n)
Xtrkdrv trk_src track vdrv 0 clock_driver
Xadcp voutp track holdp vdrv 0 adc_sampler
Xadcn voutn track holdn vdrv 0 adc_sampler

.control
set num_threads=1
* KLU runs this circuit a quarter faster than the default sparse solver. ngspice
* cuts trtol to 1 when XSPICE devices are present, which doubles the time points
* for the sequencer's bridges alone, so the default of 7 is restored.
option klu xtrtol=7
save v(track) v(holdp) v(holdn) v(vdd) i(Vdd) v(ready) v(vcm)
tran 1n 4.4u

* standby: supply current in power-down, reference on, over 30 whole clock periods
* so that the clock's capacitive currents cancel
meas tran idown avg i(Vdd) from=0.30125u to=0.48875u
let standby_ua = -idown * 1e6
echo "standby_ua = $&standby_ua"

* back in power-down after en falls, supply current as before
meas tran iagain avg i(Vdd) from=4.20125u to=4.38875u
let standby_again_ua = -iagain * 1e6
echo "standby_again_ua = $&standby_again_ua"

* enable to ready at half the supply
meas tran vsup avg v(vdd) from=0.1u to=0.45u
let half = vsup / 2
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = (t_ready - 0.50005u) * 1e6
echo "ready_us = $&ready_us"

* vcm against a third of the supply once ready, while the mixer is biased from it
meas tran vcm_high max v(vcm) from=3.1u to=4.0u
meas tran vcm_low min v(vcm) from=3.1u to=4.0u
let vcm_err_mv = abs(vcm_high - vsup / 3) * 1e3
let vcm_err_low = abs(vcm_low - vsup / 3) * 1e3
if vcm_err_low > vcm_err_mv
  let vcm_err_mv = vcm_err_low
end
echo "vcm_err_mv = $&vcm_err_mv"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(track) v(holdp) v(holdn)

* run statistics, read by muniir.cputime
rusage all
.endc
.end
