* ----------------------------------------------------------------------------
* offset_fixture.inc   comparator driven as in calibration
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param vcm_level = 0.4
.param th_half   = 0.2
.param t_sample  = 10n
.param t_strobe  = {t_sample + 20n}
.param t_stop    = {t_strobe + 10n}
.param t_edge    = 75p

.csparam vcm_level = {vcm_level}
.csparam th_half   = {th_half}
.csparam t_strobe  = {t_strobe}
.csparam t_stop    = {t_stop}

vsupply  vdd       0  {vdd}
vground  vss       0  0

* vcm tap and its decoupling
vvcm     vcm_src   0  {vcm_level}
r_vcm    vcm_src   vcm  100k
c_vcm    vcm       0    2p

* threshold taps, ladder source impedance
vthp     thp_src   0  {vcm_level + th_half}
vthn     thn_src   0  {vcm_level - th_half}
r_thp    thp_src   thp  1.5k
r_thn    thn_src   thn  1.5k

* integrator outputs, OTA output impedance and ADC load
voutp    outp_src  0  {vcm_level + th_half}
voutn    outn_src  0  {vcm_level - th_half}
r_outp   outp_src  outp 200
r_outn   outn_src  outn 200
c_outp   outp      0    2p
c_outn   outn      0    2p

* phases, one 50 MHz cycle of hold ahead of the strobe
* The operating point is the settled sampling phase, so sampling lasts only
* 10 ns. The transient ends 10 ns after the strobe, and dec had settled 3 ns
* after it in a trial near the trip (slow_cold, schematic).
vsample  sample_src 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + t_edge} 0)
vstrobe  strobe_src 0 pwl(0 0 {t_strobe} 0 {t_strobe + t_edge} {vdd})
r_sample sample_src sample 200
r_strobe strobe_src strobe 200
vcal     cal_src    0 {vdd}
r_cal    cal_src    cal 200

* ============================================================================
* Device under test and load
* ============================================================================
xdut outp outn thp thn vcm sample strobe cal dec vdd vss comparator

xm_loadn dec_load dec vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_loadp dec_load dec vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_dec   dec 0 5f   $ wire load estimate

* latch start
* The sampling-phase operating point leaves the SR latch at its metastable
* point, from which only numerical noise tips it, late or not at all. Strobed
* that way, tt sample 1 read a trip of 343 uV against 456 uV (schematic, 250
* and 100 ps steps), so the latch starts cleared. A set start gave the same
* trips within 2 uV (tt samples 1 and 2).
.ic v(xdut.hold)=0 v(xdut.hold_n)={vdd}

.options method=gear reltol=1e-4
