[kit]
name = "ihp-sg13g2"
"Act.a" = 0.15
"Act.zz" = 0.15

[template]

[hardening]
