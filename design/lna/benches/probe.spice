* Supply probe model of every bench: 1 nH and 0.5 ohm from the source to the pad
.subckt vcc_probe source pad
Lprobe source mid 1n
Rprobe mid pad 0.5
.ends vcc_probe
