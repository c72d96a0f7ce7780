* Operating point of the macro
.control
* live reference
* The constant-gm reference runs up to 40% above its 50 uA at fast, hot corners, as it must to hold gm.
let op_value = abs(op_reference)
let op_low = 25u
let op_high = 90u
set op_name = reference
.endc
.include measure/opcheck.ctl
.control
* start-up device off
let op_value = 1
if abs(op_reference) gt 0
  let op_value = abs(op_startup)/abs(op_reference)
end
let op_low = 0
let op_high = 0.01
set op_name = startup_share
.endc
.include measure/opcheck.ctl
.control
* CG branch on its mirror
* 9.47 at tt; the window holds the corners' spread (-7% to +11%), room for the crossings and
* four sigma of mismatch (4.0%)
let op_value = 1e30
if abs(op_ib1) gt 0
  let op_value = abs(op_cg)/abs(op_ib1)
end
let op_low = 6.8
let op_high = 12.6
set op_name = cg_ratio
.endc
.include measure/opcheck.ctl
.control
* CS branch on its mirror
* 51.1 at tt; the window holds the crossings' spread (-6% to +6%) and four sigma of mismatch (5.9%)
let op_value = 1e30
if abs(op_ib2) gt 0
  let op_value = abs(op_cs)/abs(op_ib2)
end
let op_low = 35.8
let op_high = 66.4
set op_name = cs_ratio
.endc
.include measure/opcheck.ctl
.control
* reference pair saturated
* Start each margin from a refused value, because a let that names a vector the
* bench never read fails and keeps the old value. The window is one-sided, since
* no margin reaches 2 V on a 1.89 V supply.
let op_value = -1
let op_value = op_diode_vds - op_diode_vdsat
let op_low = 50m
let op_high = 2
set op_name = pair_diode_margin
.endc
.include measure/opcheck.ctl
.control
let op_value = -1
let op_value = op_degen_vds - op_degen_vdsat
let op_low = 50m
let op_high = 2
set op_name = pair_degen_margin
.endc
.include measure/opcheck.ctl
.control
* M1 saturated
let op_value = -1
let op_value = op_m1_vds - op_m1_vdsat
let op_low = 50m
let op_high = 2
set op_name = m1_margin
.endc
.include measure/opcheck.ctl
.control
* M2 saturated
let op_value = -1
let op_value = op_m2_vds - op_m2_vdsat
let op_low = 50m
let op_high = 2
set op_name = m2_margin
.endc
.include measure/opcheck.ctl
.control
* bias outputs saturated
* The output mirrors and cascodes that feed the core, in the order the benches read
* them. Magnitudes, since the pfets may read negative.
set op_feed_names = ( mir1 casc1 mir2 casc2 mirdac cascdac mirtrack casctrack mircas casccas )
let op_bias_margin = -1
let op_feed_margin = abs(op_feed_vds) - abs(op_feed_vdsat)
let op_bias_margin = vecmin(op_feed_margin)
let op_value = -1
let op_value = op_bias_margin

* name the device that sets it
unset feed_least
let feed_index = 0
foreach feed_name $op_feed_names
  if feed_index lt length(op_feed_margin)
    if op_feed_margin[feed_index] eq op_bias_margin
      if $?feed_least
      else
        set feed_least = $feed_name
      end
    end
  end
  let feed_index = feed_index + 1
end
if $?feed_least
  echo "op: least bias output margin on $feed_least"
end
let op_low = 50m
let op_high = 2
set op_name = bias_margin
.endc
.include measure/opcheck.ctl
