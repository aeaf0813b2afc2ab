* betony OTA block bench, both OTAs of the core in place
* ----------------------------------------------------------------------------
* ota.sp   OTA noise, offset, gain and unity-gain frequency
* ----------------------------------------------------------------------------
.include ../cells/core.sp

.param hi_level=1 out_diff=0 vcm_level=0.4
.param r_unit={154.3k + hi_level*(15.12k - 154.3k)}
.param c_unit=10.2p
.param drive_p={vcm_level - out_diff/2} drive_n={vcm_level + out_diff/2}

* ============================================================================
* Supply, references and range
* ============================================================================
vsupply  vdd   0    dc {vdd}
vvcm     vcm   0    dc {vcm_level}
iiref    0     iref dc 10u
vhi      hi    0    dc {hi_level*vdd}

xcore    in1p in1n out1p out1n out1p out1n in2p in2n out2p out2n out2p out2n
+        vcm iref hi vdd 0                                         core

* ============================================================================
* OTA1 as an inverting stage
* ============================================================================
* Each drive sets its output at vcm -+ out_diff/2 through a gain of -1. The
* noise source sits in series with in1p, so inoise is the OTA's own
* differential input noise.
vd1a     d1a   0    dc {drive_p} ac 0.5
vd1b     d1b   0    dc {drive_n} ac -0.5
vn1      s1b   in1p dc 0 ac 0
ri1a     d1a   in1n {r_unit} noisy=0
ri1b     d1b   s1b  {r_unit} noisy=0
rf1a     out1p in1n {r_unit} noisy=0
rf1b     out1n s1b  {r_unit} noisy=0
cf1a     out1p in1n {c_unit}
cf1b     out1n s1b  {c_unit}

* R2 into the next integrator's virtual ground
rl1a     out1p vcm  {r_unit} noisy=0
rl1b     out1n vcm  {r_unit} noisy=0

* ============================================================================
* OTA2 as an inverting stage
* ============================================================================
vd2a     d2a   0    dc {drive_p} ac 0.5
vd2b     d2b   0    dc {drive_n} ac -0.5
vn2      s2b   in2p dc 0 ac 0
ri2a     d2a   in2n {r_unit} noisy=0
ri2b     d2b   s2b  {r_unit} noisy=0
rf2a     out2p in2n {r_unit} noisy=0
rf2b     out2n s2b  {r_unit} noisy=0
cf2a     out2p in2n {c_unit}
cf2b     out2n s2b  {c_unit}

* OTA1's feedback resistor and the ADC sampling capacitors
rl2a     out2p vcm  {r_unit} noisy=0
rl2b     out2n vcm  {r_unit} noisy=0
cl2a     out2p 0    2p
cl2b     out2n 0    2p

* ============================================================================
* Measurements
* ============================================================================
* A failed meas keeps its old value, so each one starts from a sentinel and
* a miss sets missed. Nothing is printed after the first miss, and the run
* then exits 1. The low range prints its offset, noise and unity-gain
* frequency under names of their own: the offset statistic takes one value
* a sample, and the noise and unity-gain rows hold for the high range.
.control
set num_threads=1
let sentinel = -1e30

foreach range 1 0
  alterparam hi_level = $range
  if $range eq 1
    set gbw_name = gbw_mhz
    set noise_name = noise_nv
    set offset_name = offset_mv
  else
    set gbw_name = gbw_low_mhz
    set noise_name = noise_low_nv
    set offset_name = offset_low_mv
  end

  foreach point -0.4 0 0.4
    alterparam out_diff = $point
    reset
    op
    let cm1 = 1e3 * ((v(out1p) + v(out1n))/2 - v(vcm))
    let cm2 = 1e3 * ((v(out2p) + v(out2n))/2 - v(vcm))
    let os1 = 1e3 * (v(in1p) - v(in1n))
    let os2 = 1e3 * (v(in2p) - v(in2n))
    let swing1 = v(out1p) - v(out1n)
    let swing2 = v(out2p) - v(out2n)
    echo "range $range, point $point: outputs at $&swing1 and $&swing2 V"
    set os1_mv = $&os1
    set os2_mv = $&os2
    set cm1_mv = $&cm1
    set cm2_mv = $&cm2

* gain at 10 Hz
    ac dec 20 10 1g
    let gain1 = db(abs(v(out1p) - v(out1n)) / abs(v(in1p) - v(in1n)))
    let gain2 = db(abs(v(out2p) - v(out2n)) / abs(v(in2p) - v(in2n)))
    let dc_gain1 = sentinel
    let dc_gain2 = sentinel
    meas ac dc_gain1 find gain1 at=10
    meas ac dc_gain2 find gain2 at=10
    if dc_gain1 eq sentinel
      set missed
    end
    if dc_gain2 eq sentinel
      set missed
    end
    if $?missed
    else
      echo "gain_db = $&dc_gain1"
      echo "gain_db = $&dc_gain2"
    end

    if $point eq 0
* unity-gain frequency, offset and output common mode
* The unity-gain frequency is that of the single-pole fit, DC gain times
* the -3 dB frequency, as the model's ft. Above the second stage's pole the
* pair's current flows through the Miller capacitor into the load, so with
* a resistive load the in-place gain never falls through unity.
      let corner1 = sentinel
      let corner2 = sentinel
      meas ac corner1 when gain1=dc_gain1-3 fall=1
      meas ac corner2 when gain2=dc_gain2-3 fall=1
      if corner1 eq sentinel
        set missed
      end
      if corner2 eq sentinel
        set missed
      end
      let gbw1_mhz = 10^(dc_gain1/20) * corner1 / 1e6
      let gbw2_mhz = 10^(dc_gain2/20) * corner2 / 1e6
      if $?missed
      else
        echo "$gbw_name = $&gbw1_mhz"
        echo "$gbw_name = $&gbw2_mhz"
        echo "$offset_name = $os2_mv"
        echo "ota1_offset_mv = $os1_mv"
        echo "cm_error_mv = $cm1_mv"
        echo "cm_error_mv = $cm2_mv"
      end

* input noise averaged over 1 kHz to 1 MHz, flicker included
      noise v(out1p,out1n) vn1 dec 20 1k 1meg
      let noise1 = 1e9 * inoise_total / sqrt(1e6 - 1e3)
      set noise1_nv = $&noise1
      noise v(out2p,out2n) vn2 dec 20 1k 1meg
      let noise2 = 1e9 * inoise_total / sqrt(1e6 - 1e3)
      set noise2_nv = $&noise2
      if $?missed
      else
        echo "$noise_name = $noise1_nv"
        echo "$noise_name = $noise2_nv"
      end
    end
  end
end

if $?missed
  echo "error: a measure failed, and no figure was printed after it"
  quit 1
end
.endc
.end
