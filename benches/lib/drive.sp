* Logic pin driver behind a real source impedance
.subckt pin_drive OUT level=0
vlevel source 0 {level}
rsource source OUT 1k
.ends pin_drive
