[kit
name = "ihp-sg13g2"
"Act.a" = = 0.15
