* ----------------------------------------------------------------------------
* bias.sp   cascoded OTA bias mirrors with range cut
* ----------------------------------------------------------------------------
* ib1, ib2: each sinks 25 uA (hi = 1) or 6.25 uA (hi = 0) out of its OTA
.subckt bias iref hi ib1 ib2 vdd vss

* ============================================================================
* Reference
* ============================================================================
* iref is a cascoded diode. Its cascode gate vcn comes from a plain branch
* off the iref gate, so there is no zero-current state to start from.
xmr1  nr   iref vss  vss  sg13_lv_nmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2  iref vcn  nr   vss  sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate, 5 uA
xmr6  pb   iref vss  vss  sg13_lv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6  pb   pb   vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp7  vcn  pb   vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5  vcn  vcn  vss  vss  sg13_lv_nmos w=0.5u l=2u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ============================================================================
* Range control
* ============================================================================
xmi1  hib  hi   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2  hib  hi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switched cascode gate, vcn when hi, vss when not
xmt1  vcs  hi   vcn  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2  vcs  hib  vcn  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt3  vcs  hib  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ============================================================================
* Outputs
* ============================================================================
* four 6.25 uA units per output, three of them cut in the low range
xma0  na0  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmb0  ib1  vcn  na0  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xma1  na1  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmb1  ib1  vcs  na1  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xma2  na2  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmb2  ib1  vcs  na2  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xma3  na3  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmb3  ib1  vcs  na3  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

xmc0  nc0  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmd0  ib2  vcn  nc0  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmc1  nc1  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmd1  ib2  vcs  nc1  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmc2  nc2  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmd2  ib2  vcs  nc2  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmc3  nc3  iref vss  vss  sg13_lv_nmos w=2.5u l=2u   ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmd3  ib2  vcs  nc3  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends bias
