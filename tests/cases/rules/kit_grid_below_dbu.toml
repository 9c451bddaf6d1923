[kit]
name = "ihp-sg13g2"
grid = 0.0001
dbu = 0.001
"Act.b" = 0.21

[template]

[hardening]
