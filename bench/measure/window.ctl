* Reading within a window
.control
* compare with both bounds
echo "window: $window_name at $&window_value, allowed $&window_low to $&window_high"
if window_value lt window_low or window_value gt window_high
  echo "window: $window_name is outside its window"
  set window_fail
end
.endc
