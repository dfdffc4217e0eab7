wake_wide: whole muniir on transistors in the 2 MHz mode, wake with 100 mV differential DC, then 1 MHz at 300 mVpp on the pins

.include ../spice/muniir.spice
.include harness.spice

* supply and reference
Vdd vdd 0 {vdd}
* bench drivers on their own supply, so that i(Vdd) is the macro's alone
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source: 100 mV differential DC until 3.33 us, then a 1 MHz tone of 700 mVpp
* differential EMF, which leaves at least 300 mVpp on the pins. The tone rises from
* zero as the DC steps off. The step rings down to -75 dBc in 0.7 us (kernel alone
* at tt), so the THD window opens 0.8 us after it.
Vdcp srcp tonep pwl(0 0.05 3.33u 0.05 3.331u 0)
Vdcn srcn tonen pwl(0 -0.05 3.33u -0.05 3.331u 0)
Vsrcp tonep vcm sin(0 0.175 1meg 3.33u)
Vsrcn tonen vcm sin(0 -0.175 1meg 3.33u)
Rsp srcp vinp 2.5k
Rsn srcn vinn 2.5k

* clock and wake
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkdrv clk_src clk vdrv 0 clock_driver
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Ven en 0 pwl(0 0 30n 0 30.1n {vdd})
Cready ready 0 50f
* the 2 MHz mode
Vbw bw 0 {vdd}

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
save v(track) v(holdp) v(holdn) v(vinp) v(vinn)
tran 1n 5.13u

set wr_singlescale
set wr_vecnames
wrdata wake_wide.dat v(track) v(holdp) v(holdn) v(vinp) v(vinn)

* run statistics, read by muniir.cputime
rusage all
.endc
.end
