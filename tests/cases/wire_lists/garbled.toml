[[net]
name = "met1_short"
