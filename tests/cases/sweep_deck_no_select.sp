deck without its reference select
.param vdd=1.2 t_sns=2u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VTST sel_tst_src 0 0
.end
