* ----------------------------------------------------------------------------
* probe.inc   both injections of one Tian probe
* ----------------------------------------------------------------------------
* Control lines. Needs ota, phase (180 differential, 0 common mode), fstart
* and stem set; writes loop_STEM_MODE_v.txt and loop_STEM_MODE_i.txt.
if $phase eq 180
  set mode = dm
else
  set mode = cm
end

* voltage injection, vp from driver side x to load side y
alter vp{$ota}p acmag=1
alter vp{$ota}n acmag=1
alter vp{$ota}n acphase=$phase
ac dec 20 $fstart 3g
if $phase eq 180
  let vx = v(x{$ota}p) - v(x{$ota}n)
else
  let vx = v(x{$ota}p) + v(x{$ota}n)
end
let vy = vx + 2
wrdata loop_{$stem}_{$mode}_v.txt vx vy
alter vp{$ota}p acmag=0
alter vp{$ota}n acmag=0

* current injection into x, iy through vp towards the load
alter ip{$ota}p acmag=1
alter ip{$ota}n acmag=1
alter ip{$ota}n acphase=$phase
ac dec 20 $fstart 3g
if $phase eq 180
  let iy = -(i(vp{$ota}p) - i(vp{$ota}n))
else
  let iy = -(i(vp{$ota}p) + i(vp{$ota}n))
end
let ix = 2 - iy
wrdata loop_{$stem}_{$mode}_i.txt ix iy
alter ip{$ota}p acmag=0
alter ip{$ota}n acmag=0
