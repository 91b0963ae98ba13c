| fault | check | expected | measured | caught |
|---|---|---|---|---|
| pk1_quarter | rows ugnm pass at ff/110/1.98 | FAIL | ugnm = 0.6000 V | NO (within limits: the fault does not break the row in this design) |
| dly_half | rows tlbl pass, ckp_race pass at ss/110/1.62 | FAIL | t_lbl = 415.5 ps; tk_ratio = 1.464 ratio | NO (within limits: the fault does not break the row in this design) |
| write_pass_min | rows wtrip pass, mc wtrip FAIL at ss/110/1.62 | FAIL | wtrip_frac = 0.246 VDD; MC 30 seeds at ss/-40/1.62: wtrip  FAIL  n 30  mean 0.2452  sigma 0.02351  min 0.1924  max 0.2825  m3s 0.1746  limit >=0.2 VDD  failing 2 | yes |
