power: whole muniir on transistors, supply power once ready, after a wake

.include ../spice/muniir.spice
.include harness.spice

* supply and reference
Vdd vdd 0 {vdd}
* bench drivers on their own supply, so that i(Vdd) is the macro's alone
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source: the tones bench's eight 10 mVpp differential tones, common mode from vcm
Bsrcp srcp vcm V = 0.5*(0.005*sin(6.2832e6*0.25*time + 0.00) + 0.005*sin(6.2832e6*0.5*time + 0.39)
+ + 0.005*sin(6.2832e6*0.75*time + 1.57) + 0.005*sin(6.2832e6*1.0*time + 3.53)
+ + 0.005*sin(6.2832e6*1.25*time + 6.28) + 0.005*sin(6.2832e6*1.5*time + 3.53)
+ + 0.005*sin(6.2832e6*2.0*time + 1.57) + 0.005*sin(6.2832e6*5.0*time + 0.39))
Bsrcn srcn vcm V = -(V(srcp) - V(vcm))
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
save v(vdd) i(Vdd) v(ready)
tran 1n 2.35u 1.7u

* ready at half the supply
meas tran vsup avg v(vdd) from=1.7u to=1.75u
let half = vsup / 2
meas tran t_ready when v(ready)=$&half rise=1

* Eight whole cross-swap periods (62.5 ns each) from 50 ns after ready. The 10 uA
* reference is counted once more, as the tones bench counts it, for the circuit
* that makes it.
let t_from = t_ready + 50n
let t_to = t_from + 500n
meas tran ivdd avg i(Vdd) from=$&t_from to=$&t_to
let active_mw = (10e-6 - ivdd) * vsup * 1e3
echo "active_mw = $&active_mw"

* run statistics, read by muniir.cputime
rusage all
.endc
.end
