| fault | check | expected | measured | caught |
|---|---|---|---|---|
| pk1_quarter | spec row ugnm at ff/110/1.98 | FAIL | ugnm = 0.6000 V | NO |
| dly_half | spec row tlbl at ss/110/1.62 | FAIL | t_lbl = 395.2 ps | NO |
| write_pass_min | spec row wtrip at ss/110/1.62 | FAIL | wtrip_frac = 0.246 VDD | NO |
