* Declared nominal VREF: code 32, tt, VDDA 1.5 V, 27 C, schematic of the first cut
.param vref_nominal = 0.1707
