[kit]
name = "ihp-sg13g2"
"Act.a" = 0.15
"Act.b" = 0.205

[template]

[hardening]
