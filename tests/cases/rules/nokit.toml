[kit]
name = "nokit"
grid = 0.005
dbu = 0.001
"Act.a" = 0.15

[template]

[hardening]
