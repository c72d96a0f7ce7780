* Operating point window
.control
* compare with the design value
let op_ratio = op_value/op_design
echo "op: $op_name at $&op_value against a design value of $&op_design"
if op_ratio lt 0.7 or op_ratio gt 1.3
  echo "no figure: op: $op_name is outside 30% of its design value"
  set meas_error
end
.endc
