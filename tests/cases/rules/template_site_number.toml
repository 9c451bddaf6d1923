[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.001
"Act.a" = 0.15

[template]
site = 480

[hardening]
