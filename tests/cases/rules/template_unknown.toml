[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.001
"Act.a" = 0.15

[template]
nwell_botom = 2.55

[hardening]
