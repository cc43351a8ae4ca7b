* test case of docs/datasheet.py
Vvq vq_s 0 pwl(0 0 {t_vq+1p} 0 {t_vq+15n} {vq})
Vvdd vdd_s 0 pwl(0 0 {t_vdd+1p} 0 {t_vdd+7n} {vdd})
