* Declared nominal VREF for the reader tests
.param vref_nominal = 0.2375
