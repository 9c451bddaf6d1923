[template]
site = "ZurinSite"

[hardening]
