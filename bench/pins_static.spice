* kobnc static pin levels
.param pd_off_level = 0

* code bits of pd_code, buffer and bus off
vcode0 code0_drive 0 {vdd*(pd_code - 2*floor(pd_code/2))}
vcode1 code1_drive 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
vcode2 code2_drive 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
vcode3 code3_drive 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
vsel0 bus_sel0_drive 0 0
vsel1 bus_sel1_drive 0 0
vbuf buf_en_drive 0 0
vpdoff pd_off_drive 0 {vdd*pd_off_level}
