* Operating-point window
.control
* compare with both bounds
echo "op: $op_name at $&op_value, allowed $&op_low to $&op_high"
if op_value lt op_low or op_value gt op_high
  echo "no figure: op: $op_name is outside its window"
  set meas_error
end
.endc
