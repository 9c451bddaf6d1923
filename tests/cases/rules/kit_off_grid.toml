[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.001
"Act.b" = 0.211

[template]

[hardening]
