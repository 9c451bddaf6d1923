[kit]
name = "ihp-sg13g2"
"Act.a" = 0.15
"Act.b" = 0.215

[template]

[hardening]
