* Declared nominal VREF for the reader tests, value garbled
.param vref_nominal = 0.22x19
