[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.0005
"Act.b" = 0.21

[template]

[hardening]
