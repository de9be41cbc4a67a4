* capacitor without a value
.subckt tiny bl blb vss
C0 bl blb
.ends tiny
