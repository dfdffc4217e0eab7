thd: whole muniir on transistors, at least 300 mVpp differential on the pins at 500 kHz after wake

.include ../spice/muniir.spice
.include harness.spice

* supply and reference
Vdd vdd 0 {vdd}
* bench drivers on their own supply, so that i(Vdd) is the macro's alone
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source: 700 mVpp differential EMF, common mode from vcm. Each rotating capacitor
* arrives with the other half's residue, so the kernel loads the source heavily and
* the pins carry only about 45 % of the EMF at 500 kHz (389 mVpp at slow from an
* 860 mVpp EMF). 700 mVpp leaves at least 300 mVpp on the pins at every corner.
Vsrcp srcp vcm sin(0 0.175 0.5meg)
Vsrcn srcn vcm sin(0 -0.175 0.5meg)
Rsp srcp vinp 2.5k
Rsn srcn vinn 2.5k

* clock and wake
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
save v(track) v(holdp) v(holdn) v(vinp) v(vinn)
tran 1n 3.85u 1.75u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(track) v(holdp) v(holdn) v(vinp) v(vinn)

* run statistics, read by muniir.cputime
rusage all
.endc
.end
