* ----------------------------------------------------------------------------
* comparator.sp   four-input StrongARM comparator, switched-capacitor front end
* ----------------------------------------------------------------------------
.subckt comparator outp outn thp thn vcm sample strobe cal dec vdd vss

* ============================================================================
* Phase buffers
* ============================================================================
* The gate-side switches open one inverter pair ahead of the plate-side
* switches (bottom-plate sampling), so the sampled charge is not disturbed by
* the plate-side transition.
xm_s1n  sample_n      sample        vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_s1p  sample_n      sample        vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s2n  sample_early  sample_n      vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_s2p  sample_early  sample_n      vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s3n  sample_late_n sample_early  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_s3p  sample_late_n sample_early  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_s4n  sample_late   sample_late_n vss vss sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.34p ad=0.68p ps=2.68u pd=4.68u
xm_s4p  sample_late   sample_late_n vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u

xm_t1n  strobe_a      strobe        vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_t1p  strobe_a      strobe        vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_t2n  strobe_b      strobe_a      vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_t2p  strobe_b      strobe_a      vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_t3n  strobe_n      strobe_b      vss vss sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.34p ad=0.68p ps=2.68u pd=4.68u
xm_t3p  strobe_n      strobe_b      vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u

* ============================================================================
* Front end
* ============================================================================
* plate A to the threshold tap while sampling
xm_thpn ap  sample_late   thp  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_thpp ap  sample_late_n thp  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_thnn an  sample_late   thn  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_thnp an  sample_late_n thn  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* plate A to the integrator output while holding
* Wide switches hold plate A at the integrator output while the core fires.
* What kickback still reaches the gate plates would otherwise meet unequal
* switch resistance at 0.6 V and 0.2 V and show up as offset.
xm_opn  ap  sample_late_n outp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_opp  ap  sample_late   outp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=11u   pd=11u
xm_onn  an  sample_late_n outn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_onp  an  sample_late   outn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=11u   pd=11u

* input capacitors, top plate on the gate side
xc_p    bp  ap  cap_cmim w=48u l=48u
xc_n    bn  an  cap_cmim w=48u l=48u

* gate plates to vcm while sampling
xm_bp   bp  sample_early  vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_bn   bn  sample_early  vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate plates held at vcm while cal is low
* Without them the plates float through filtering, and a small-signal run
* finds no operating point at slow_cold.
xm_c1n  cal_n cal   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_c1p  cal_n cal   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hbp  bp    cal_n vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_hbn  bn    cal_n vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ============================================================================
* Preamplifier
* ============================================================================
* The gate plates float during the hold, so a clocked input pair would kick
* them through its own channel charge. A static pair isolates them, and its
* rppd loads present equal impedances to the StrongARM kickback.
* cal enables the preamplifier, so that it draws nothing while filtering
xr_bias  pbias pfoot vss rppd w=0.5u l=200u b=0
xm_en    pfoot cal   vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_off   pbias cal   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_bias  pbias pbias vdd  vdd sg13_lv_pmos w=2u  l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ptail ptail pbias vdd  vdd sg13_lv_pmos w=6u  l=1u   ng=3 as=1.36p ad=1.02p ps=9u    pd=7u

xm_pinp  prep  bp    ptail vdd sg13_lv_pmos w=32u l=0.8u ng=8 as=5.44p ad=4.76p ps=40u   pd=36u
xm_pinn  pren  bn    ptail vdd sg13_lv_pmos w=32u l=0.8u ng=8 as=5.44p ad=4.76p ps=40u   pd=36u
xr_loadp prep  vss   vss  rppd w=1u l=175u b=0
xr_loadn pren  vss   vss  rppd w=1u l=175u b=0

* ============================================================================
* StrongARM core
* ============================================================================
xm_tail tail  strobe_n vdd  vdd sg13_lv_pmos w=8u  l=0.13u ng=4 as=1.36p ad=1.36p ps=11u   pd=11u
xm_inp  intp  prep     tail vdd sg13_lv_pmos w=8u  l=0.4u  ng=2 as=1.36p ad=2.72p ps=10u   pd=17u
xm_inn  intn  pren     tail vdd sg13_lv_pmos w=8u  l=0.4u  ng=2 as=1.36p ad=2.72p ps=10u   pd=17u

xm_lpp  latp  latn     intp vdd sg13_lv_pmos w=4u  l=0.5u  ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u
xm_lpn  latn  latp     intn vdd sg13_lv_pmos w=4u  l=0.5u  ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u
xm_lnp  latp  latn     vss  vss sg13_lv_nmos w=3u  l=0.5u  ng=2 as=0.51p ad=1.02p ps=3.68u pd=6.68u
xm_lnn  latn  latp     vss  vss sg13_lv_nmos w=3u  l=0.5u  ng=2 as=0.51p ad=1.02p ps=3.68u pd=6.68u

* reset to ground while strobe is low
xm_rip  intp  strobe_n vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rin  intn  strobe_n vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rlp  latp  strobe_n vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rln  latn  strobe_n vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ============================================================================
* SR latch and output buffer
* ============================================================================
* Equal inverters isolate the core from the latch, whose input load would
* otherwise depend on the stored state and add hysteresis.
xm_ip_n  set_n    latp   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ip_p  set_n    latp   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_in_n  clear_n  latn   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_in_p  clear_n  latn   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND latch, set by latp (gate bp above bn, dec = 1)
xm_q1p   hold     set_n   vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_q2p   hold     hold_n  vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_q1n   hold     set_n   hold_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_q2n   hold_x   hold_n  vss    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_qb1p  hold_n   clear_n vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_qb2p  hold_n   hold    vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_qb1n  hold_n   clear_n hold_n_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_qb2n  hold_n_x hold    vss    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm_o1n   dec_n    hold   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_o1p   dec_n    hold   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_o2n   dec      dec_n  vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_o2p   dec      dec_n  vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Wire loads
* ============================================================================
cw_ap    ap    vss 40f   $ wire load estimate, bottom plate included
cw_an    an    vss 40f   $ wire load estimate, bottom plate included
cw_bp    bp    vss 10f   $ wire load estimate
cw_bn    bn    vss 10f   $ wire load estimate
cw_latp  latp  vss 2f    $ wire load estimate
cw_latn  latn  vss 2f    $ wire load estimate
cw_prep  prep  vss 5f    $ wire load estimate
cw_pren  pren  vss 5f    $ wire load estimate

.ends comparator
