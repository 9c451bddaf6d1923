[kit]
name = "ihp-sg13g2"
grid = 0.005
dbu = 0.001
"Act.a" = 0.15

[template]

[hardening]
sensitive_spacing = { value = 0.842, reason = "two Metal2 pitches" }
