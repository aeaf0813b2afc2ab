* ----------------------------------------------------------------------------
* switches.sp   loop selector and integrator reset switch
* ----------------------------------------------------------------------------

.subckt switches bpp bpn tpp tpn drp drn vga vgb oa ob cal reset vdd vss

* ============================================================================
* loop selector
* ============================================================================
* Both paths into R2 use gates of the same size, so the series Ron that
* calibration measures is close to the one seen while filtering: 2 ohm apart
* at tt, but about 44 ohm (0.25 %) more on the taps at 0.3 and 0.5 V at
* slow_cold (schematic, block run not kept). The NMOS carries the switch near
* vcm, and at ss, 1.08 V and -40 C the PMOS only helps above about 0.6 V.

* filter path, on at cal = 0
xmbpn drp calbar bpp vss sg13_lv_nmos w=144u l=0.13u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u
xmbpp drp calbuf bpp vdd sg13_lv_pmos w=72u  l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xmbnn drn calbar bpn vss sg13_lv_nmos w=144u l=0.13u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u
xmbnp drn calbuf bpn vdd sg13_lv_pmos w=72u  l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u

* tap path, on at cal = 1
xmtpn drp calbuf tpp vss sg13_lv_nmos w=144u l=0.13u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u
xmtpp drp calbar tpp vdd sg13_lv_pmos w=72u  l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xmtnn drn calbuf tpn vss sg13_lv_nmos w=144u l=0.13u ng=16 as=30.06p ad=27.36p ps=168.68u pd=150.08u
xmtnp drn calbar tpn vdd sg13_lv_pmos w=72u  l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u

* cal buffer
xicn calbar cal    vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xicp calbar cal    vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xibn calbuf calbar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xibp calbuf calbar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ============================================================================
* reset switch
* ============================================================================
* 364 ohm at slow_cold with both ends at 0.40 V, and 10 pF charged to 0.2 V
* falls to 1 mV within 26 ns (schematic, block run not kept). Drains face the
* virtual ground to keep its junction small.

xmrpn vga resetbuf oa vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrpp vga resetbar oa vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrnn vgb resetbuf ob vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrnp vgb resetbar ob vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* reset buffer
xirn resetbar reset    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirp resetbar reset    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xisn resetbuf resetbar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xisp resetbuf resetbar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends switches
