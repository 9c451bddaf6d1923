[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.001
"Act.a" = 0.15
"Act.b" = 0.205

[template]

[hardening]
