sweep lambda copy as signoff writes it, with a parameter set twice
.param vdd=1.08
.param c_sensor=5.6p
.param c_sensor=10p t_ref=4.7u t_sns=9.4u
.param t_join={t_sns + 8 * (0.35u + 29n * c_sensor / 1p)}
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0 {t_join} 0 {t_join+200p} {vdd})
VTST sel_tst_src 0 0
.param c_sensor=5.6p
.end
