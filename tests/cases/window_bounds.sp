Window check at and beyond its bounds
* expect-error window: below is outside its window
* expect-error window: above is outside its window
* absent-error window: inside is outside
* absent-error window: at_edge is outside
* expect-error window: last is outside its window
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let window_low = -12
let window_high = 0
let window_value = -6
set window_name = inside
.endc
.include ../../bench/measure/window.ctl
.control
let window_value = -12
set window_name = at_edge
.endc
.include ../../bench/measure/window.ctl
.control
let window_value = -12.5
set window_name = below
.endc
.include ../../bench/measure/window.ctl
.control
let window_value = 0.5
set window_name = above
.endc
.include ../../bench/measure/window.ctl
.control
if $?window_fail
  echo "no figure: window: last is outside its window"
end
.endc
.end
