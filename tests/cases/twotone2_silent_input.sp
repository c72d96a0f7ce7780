Two-tone IIP2 with no tones
* expect-error twotone2: a tone or a product is missing
* absent iip2_dbm
vtone1 src mid sin(0 0 1e9)
vtone2 mid 0 sin(0 0 1.1e9)
rsource src pad 50
rload pad 0 50
bsquare square 0 v=100*v(pad)*v(pad)
bout out 0 v=10*v(pad) + v(square)
rout out 0 1k
.control
set num_threads=1
tran 2p 40n 0 2p
let twotone_out = v(out)
let twotone_common = v(square)
let twotone_f1 = 1e9
let twotone_f2 = 1.1e9
let twotone_from = 20n
let twotone_to = 40n
let twotone_pin_dbm = -30
.endc
.include ../../bench/measure/twotone2.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "iip2_dbm = $&twotone2_iip2_dbm"
end
.endc
.end
