* ----------------------------------------------------------------------------
* pins.inc   clock, reset, range, code and input pins
* ----------------------------------------------------------------------------
* bench defaults, which a deck overrides after this include
.param t_release=2u fin=100k vpp_diff=0 t_sine=0 vcm_in=0.4
.param range_a=1 range_b=1 t_range=1 code_load=0 code_in=32

* 50 MHz bench clock, 1 ns edges
* The clock reaches only the logic's input bridge. A PULSE source sets a
* permanent breakpoint at each corner of its edges, after which ngspice
* restarts at a tenth of the last step: 21 time points in a quiet clock
* cycle. The square source sets temporary ones, which only cut the
* integration order: 8 time points. ac_high's calibration run at tt took
* 31565 Newton iterations against 44233 (hand runs, extracted core).
vclkctl  clk_ctl 0    dc 1
aclk     clk_ctl clk_s clock_source
.model clock_source square(cntl_array=[0 1] freq_array=[0 50e6] out_low=0
+ out_high={vdd} duty_cycle=0.5 rise_time=1n fall_time=1n)
rclk     clk_s   clk  50
vrst     rst_s   0    pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrst     rst_s   rst_n 1k

* range and code pins
vrange   range_s 0    dc {vdd*range_a} pwl(0 {vdd*range_a} {t_range} {vdd*range_a} {t_range+100p} {vdd*range_b})
rrange   range_s range 1k
vload    load_s  0    {vdd*code_load}
rload    load_s  code_load 1k
xcodein  ci0_s ci1_s ci2_s ci3_s ci4_s ci5_s 0 codebits value={code_in}
rci0     ci0_s   ci0  1k
rci1     ci1_s   ci1  1k
rci2     ci2_s   ci2  1k
rci3     ci3_s   ci3  1k
rci4     ci4_s   ci4  1k
rci5     ci5_s   ci5  1k

* differential input, 50 ohm source
vinp     inp_s   0    dc {vcm_in} ac 0.5 sin({vcm_in} {vpp_diff/4} {fin} {t_sine} 0 0)
vinn     inn_s   0    dc {vcm_in} ac -0.5 sin({vcm_in} {vpp_diff/4} {fin} {t_sine} 0 180)
rinp     inp_s   inp  50
rinn     inn_s   inn  50

* logic output loads, wire and next gate
cc0      c0        0 10f
cc1      c1        0 10f
cc2      c2        0 10f
cc3      c3        0 10f
cc4      c4        0 10f
cc5      c5        0 10f
cdone    cal_done  0 10f
cerror   cal_error 0 10f
