deck whose schedule names a parameter it never sets
.param vdd=1.2
VSNS sel_sns_src 0 pwl(0 0 {t_late} 0 {t_late+200p} {vdd})
VREF sel_ref_src 0 0
VTST sel_tst_src 0 0
.end
