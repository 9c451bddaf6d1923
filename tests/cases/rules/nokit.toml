[kit]
name = "nokit"
"Act.a" = 0.15

[template]

[hardening]
