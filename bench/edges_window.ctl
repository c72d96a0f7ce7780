* kobnc two-tone window at a band edge
.control
* read the last 20 ns of the 50 ns run, two periods of the 100 MHz spacing
let twotone_out = v(outp) - v(outn)
let twotone_f1 = $edge_tone1
let twotone_f2 = $edge_tone2
let twotone_from = 30n
let twotone_to = 50n
let twotone_pin_dbm = -30
.endc
