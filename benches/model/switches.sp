model switches: on-resistance, charge injection and node capacitance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the corner's opening edge (10-90 %) of the clock generator's run, and one MIM of each
* size in the kernel
.param edge=330p
.param ramp={edge/0.8}
.param mim0_w=16.8 mim0_l=16.8 mim1_w=22.21 mim1_l=22.21 mim2_w=22.5 mim2_l=22.5
.csparam stop={2e-9+ramp+4e-9}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/3}
Von on 0 {vdd}
Voff off 0 0

* each gate on, with a small DC step across it about vcm
Vsa sa cm 0.0025
Vsb cm sb 0.0025
Xsample sa sb on off vdd 0 sample_tg
Vha ha cm 0.0025
Vhb cm hb 0.0025
Xshare ha hb on off vdd 0 share_tg
Vma ma cm 0.0025
Vmb cm mb 0.0025
Xmode ma mb on off vdd 0 mode_tg

* a sampling gate opening on a 2 pF node, with the source's resistance and the corner's edge
Vgate gate 0 pwl(0 {vdd} 2n {vdd} {2n+ramp} 0)
Vgate_b gate_b 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
Rsrc cm qa 2500
Xinject qa qb gate gate_b vdd 0 sample_tg
Cnode qb 0 2p

* kernel with every switch open, each node held at vcm by its own probe
Xker cm cm ch3p ch3n off on off on off on off on off on off on off on off on off on off on off on off on off on cm vdd 0 kernel
Vc_ra0 xker.ra0 cm dc 0 ac 0
Vc_rb0 xker.rb0 cm dc 0 ac 0
Vc_ra1 xker.ra1 cm dc 0 ac 0
Vc_rb1 xker.rb1 cm dc 0 ac 0
Vc_ra2 xker.ra2 cm dc 0 ac 0
Vc_rb2 xker.rb2 cm dc 0 ac 0
Vc_ra3 xker.ra3 cm dc 0 ac 0
Vc_rb3 xker.rb3 cm dc 0 ac 0
Vc_ra4 xker.ra4 cm dc 0 ac 0
Vc_rb4 xker.rb4 cm dc 0 ac 0
Vc_ch1p xker.ch1p cm dc 0 ac 0
Vc_ch1n xker.ch1n cm dc 0 ac 0
Vc_ch2p xker.ch2p cm dc 0 ac 0
Vc_ch2n xker.ch2n cm dc 0 ac 0
Vc_ch3p ch3p cm dc 0 ac 0
Vc_ch3n ch3n cm dc 0 ac 0
Vc_ch1p_sw xker.ch1p_sw cm dc 0 ac 0
Vc_ch1n_sw xker.ch1n_sw cm dc 0 ac 0
Vc_ch2p_sw xker.ch2p_sw cm dc 0 ac 0
Vc_ch2n_sw xker.ch2n_sw cm dc 0 ac 0
Vc_ch3p_sw xker.ch3p_sw cm dc 0 ac 0
Vc_ch3n_sw xker.ch3n_sw cm dc 0 ac 0
* the same with its mode gates on, each history node probed (Vj) with its switched part (Vw)
Xkon cm cm on_ch3p on_ch3n off on off on off on off on off on off on off on off on off on off on off on off on on off cm vdd 0 kernel
Vj_ra0 xkon.ra0 cm dc 0 ac 0
Vj_rb0 xkon.rb0 cm dc 0 ac 0
Vj_ra1 xkon.ra1 cm dc 0 ac 0
Vj_rb1 xkon.rb1 cm dc 0 ac 0
Vj_ra2 xkon.ra2 cm dc 0 ac 0
Vj_rb2 xkon.rb2 cm dc 0 ac 0
Vj_ra3 xkon.ra3 cm dc 0 ac 0
Vj_rb3 xkon.rb3 cm dc 0 ac 0
Vj_ra4 xkon.ra4 cm dc 0 ac 0
Vj_rb4 xkon.rb4 cm dc 0 ac 0
Vj_ch1p xkon.ch1p cm dc 0 ac 0
Vj_ch1n xkon.ch1n cm dc 0 ac 0
Vj_ch2p xkon.ch2p cm dc 0 ac 0
Vj_ch2n xkon.ch2n cm dc 0 ac 0
Vj_ch3p on_ch3p cm dc 0 ac 0
Vj_ch3n on_ch3n cm dc 0 ac 0
Vw_ch1p xkon.ch1p_sw cm dc 0 ac 0
Vw_ch1n xkon.ch1n_sw cm dc 0 ac 0
Vw_ch2p xkon.ch2p_sw cm dc 0 ac 0
Vw_ch2n xkon.ch2n_sw cm dc 0 ac 0
Vw_ch3p xkon.ch3p_sw cm dc 0 ac 0
Vw_ch3n xkon.ch3n_sw cm dc 0 ac 0
* one MIM of each size
Vc_mim0 mim0 cm dc 0 ac 0
Xmim0 mim0 0 sky130_fd_pr__cap_mim_m3_1 W={mim0_w} L={mim0_l}
Vc_mim1 mim1 cm dc 0 ac 0
Xmim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 W={mim1_w} L={mim1_l}
Vc_mim2 mim2 cm dc 0 ac 0
Xmim2 mim2 0 sky130_fd_pr__cap_mim_m3_1 W={mim2_w} L={mim2_l}

.control
set num_threads=1
option klu
op
let r_sample_up = 0.005/(-i(Vsa))
let r_share_up = 0.005/(-i(Vha))
let r_mode_up = 0.005/(-i(Vma))
echo "r_sample_up = $&r_sample_up"
echo "r_share_up = $&r_share_up"
echo "r_mode_up = $&r_mode_up"
alter Vsa dc=-0.0025
alter Vsb dc=-0.0025
alter Vha dc=-0.0025
alter Vhb dc=-0.0025
alter Vma dc=-0.0025
alter Vmb dc=-0.0025
op
let r_sample_down = -0.005/(-i(Vsa))
let r_share_down = -0.005/(-i(Vha))
let r_mode_down = -0.005/(-i(Vma))
echo "r_sample_down = $&r_sample_down"
echo "r_share_down = $&r_share_down"
echo "r_mode_down = $&r_mode_down"

* each node's capacitance at 1 MHz, the others held
foreach node ra0 rb0 ra1 rb1 ra2 rb2 ra3 rb3 ra4 rb4 ch1p ch1n ch2p ch2n ch3p ch3n ch1p_sw ch1n_sw ch2p_sw ch2n_sw ch3p_sw ch3n_sw mim0 mim1 mim2
  alter Vc_$node acmag=1
  ac lin 1 1meg 1meg
  let c = imag(-i(Vc_$node))/(2*pi*1e6)
  echo "c_$node = $&c"
  alter Vc_$node acmag=0
end

* each history node joined to its switched part through the on mode gate
foreach node ch1p ch1n ch2p ch2n ch3p ch3n
  alter Vj_$node acmag=1
  alter Vw_$node acmag=1
  ac lin 1 1meg 1meg
  let c = imag(-i(Vj_$node)-i(Vw_$node))/(2*pi*1e6)
  echo "c_joined_$node = $&c"
  alter Vj_$node acmag=0
  alter Vw_$node acmag=0
end

save v(qb) v(gate)
tran 10p $&stop
set wr_singlescale
set wr_vecnames
wrdata inject.dat v(qb) v(gate)
rusage all
.endc
.end
