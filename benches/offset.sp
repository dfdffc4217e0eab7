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
tran 1n 0.875u 0.7u

* mean of the held difference over two periods of the 16 MHz cross-swap
* ripple, 0.45 us after precharge ends. In three samples it comes within
* 0.025 mV of its value 0.125 us later, against the 6 mV limit and about
* 1.7 mV of three sigma; the later window cost an eighth more CPU time.
let held = v(holdp) - v(holdn)
meas tran voff avg held from=0.75u to=0.875u
let offset_mv = voff * 1e3
echo "offset_mv = $&offset_mv"

* run statistics, read by muniir.cputime
rusage all
.endc
.end
