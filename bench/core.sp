kobnc core gain from the pad
.include ../spice/coil.spice

* core alone, biased from ideal sources
xdut rf_in outp outn pk1 pk2 vdd 0 ib1 ib2 ibd ibt vcas code0 code1 code2 code3 pd_off vpd vb2 kobnc_core

* supply and bias currents into the core
vdd vdd 0 {vdd}
iib1 vdd ib1 100u
iib2 vdd ib2 150u
iibd vdd ibd 10u
iibt vdd ibt 70u

* vcas as the bias block sets it in the whole macro
vvcas vcas_set 0 1.15
rvcas vcas_set vcas 10k

* code 7, post-distortion on
rcode0 code0 vdd 1k
rcode1 code1 vdd 1k
rcode2 code2 vdd 1k
rcode3 code3 0 1k
rpdoff pd_off 0 1k

* 50 ohm source into the pad
vsource src 0 dc 0 ac 1
rsource src rf_in 50
cpad rf_in 0 150f

* coils and mixer loads
xlin rf_in 0 coil l=100n
xlp1 pk1 vdd coil l=12n
xlp2 pk2 vdd coil l=3.3n
cmixp outp 0 300f
cmixn outn 0 300f

.control
set num_threads=1
ac lin 1 1e9 1e9
let core_gain = vdb(outp, outn) - vdb(rf_in)
echo "core_gain_db = $&core_gain"
.endc
.end
