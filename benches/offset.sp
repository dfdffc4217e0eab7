offset: whole muniir on transistors, zero differential input, mismatch sample

.include ../spice/muniir.spice
.include harness.spice

* supply and reference
Vdd vdd 0 {vdd}
* bench drivers on their own supply, so that i(Vdd) is the macro's alone
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source: both sides at vcm through the source resistance
Rsp vcm vinp 2.5k
Rsn vcm vinn 2.5k

* clock and wake, en high from the start
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkdrv clk_src clk vdrv 0 clock_driver
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 30n 0 30.1n {vdd})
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
save v(holdp) v(holdn)
tran 1n 1.0u 0.825u

* mean of the held difference over two periods of the 16 MHz cross-swap
* ripple, 0.575 us after precharge ends. In three samples it comes within
* 0.008 mV of its settled value (the mean from 1.25 to 2.0 us) from here, and
* only within 0.024 mV from 0.75 us. Over 30 samples the mean and three sigma
* come within 0.002 mV of those over four periods.
let held = v(holdp) - v(holdn)
meas tran voff avg held from=0.875u to=1.0u
let offset_mv = voff * 1e3
echo "offset_mv = $&offset_mv"

* run statistics, read by muniir.cputime
rusage all
.endc
.end
