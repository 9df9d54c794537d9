* Circuit of the integral pump's benches (benches/cp_int.sp for its currents, benches/cp_int_charge.sp for
* the charge of a reset pulse): the pump under test with vint held, a second pump presetting 20 pF, and the
* detector driving both pumps into their filter loads

* supply the pump and its bias
vdd_dut vdd 0 {vdd}
vdd_aux vaux 0 {vdd}
ibias vaux ibias_cp 10u
ibias2 vaux ibias_cp2 10u

* hold vint with a source
xpump vdd 0 up_i upb_i dn_i dnb_i en_i pre_i vmid ibias_cp vint qpll_cp_int
vint vint 0 dc 0.6

* preset a second pump against the 20 pF, with vmid as 0.6 V behind 100 ohm
xpreset vaux 0 up_i upb_i dn_i dnb_i en_i vaux vmid ibias_cp2 vint_preset qpll_cp_int
cint vint_preset 0 20p
vmid vmid_s 0 dc 0.6
rmid vmid_s vmid 100

* drive the switches through 100 ohm with 40 ps edges, and pulse both for 150 ps every 6.67 ns from 2 ns
vup up_s 0 dc 0 pulse(0 {vdd} 2n 40p 40p 110p 6.6667n)
vupb upb_s 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 110p 6.6667n)
vdn dn_s 0 dc 0 pulse(0 {vdd} 2n 40p 40p 110p 6.6667n)
vdnb dnb_s 0 dc {vdd} pulse({vdd} 0 2n 40p 40p 110p 6.6667n)
rup up_s up_i 100
rupb upb_s upb_i 100
rdn dn_s dn_i 100
rdnb dnb_s dnb_i 100
cup up_i 0 10f
cupb upb_i 0 10f
cdn dn_i 0 10f
cdnb dnb_i 0 10f

* hold the static controls through 1 kohm
ven en_s 0 dc {vdd}
vpre pre_s 0 dc 0
ren en_s en_i 1k
rpre pre_s pre_i 1k

* detector case, qpll_pfd driving both pumps, each into its own filter load
.param lead=0
vdd_det vdd_det 0 {vdd}
ibias_det_p vdd_det ibias_det_p 10u
ibias_det_i vdd_det ibias_det_i 10u
vclk_ref clk_ref_s 0 pulse(0 {vdd} {2n - lead} 50p 50p 3.283n 6.6667n)
rclk_ref clk_ref_s clk_ref 100
vclk_fb clk_fb_s 0 pulse(0 {vdd} 2n 50p 50p 3.283n 6.6667n)
rclk_fb clk_fb_s clk_fb 100
xdet vdd_det 0 clk_ref clk_fb det_up det_upb det_dn det_dnb qpll_pfd
cwire_up det_up 0 20f
cwire_upb det_upb 0 20f
cwire_dn det_dn 0 20f
cwire_dnb det_dnb 0 20f

* proportional pump at k = 20 into 4 kohm to vrest and 3.3 pF
xdet_prop vdd_det 0 det_up det_upb det_dn det_dnb vdd_det 0 0 0 0 vdd_det 0 vdd_det ibias_det_p det_prop_out
+ qpll_cp_prop
vdet_prop det_prop_out det_vfine 0
xdet_rfine det_vfine det_vrest 0 rppd w=2u l=30.7u b=0
xdet_cfine det_vfine 0 cap_cmim w=34u l=34u
vdet_vrest det_vrest_s 0 dc 0.6
rdet_vrest det_vrest_s det_vrest 10

* integral pump into 20 pF, preset to 0.6 V before the first clock edge
xdet_int vdd_det 0 det_up det_upb det_dn det_dnb vdd_det det_pre det_vmid ibias_det_i det_int_out qpll_cp_int
vdet_int det_int_out det_vint 0
xdet_cint0 det_vint 0 cap_cmim w=51.6u l=51.6u
xdet_cint1 det_vint 0 cap_cmim w=51.6u l=51.6u
xdet_cint2 det_vint 0 cap_cmim w=51.6u l=51.6u
xdet_cint3 det_vint 0 cap_cmim w=51.6u l=51.6u
xdet_cint4 det_vint 0 cap_cmim w=51.6u l=51.6u
vdet_pre det_pre_s 0 pulse({vdd} 0 1n 50p 50p 1 2)
rdet_pre det_pre_s det_pre 1k
vdet_vmid det_vmid_s 0 dc 0.6
rdet_vmid det_vmid_s det_vmid 100
