* Declared nominal VREF for the reader tests, given twice
.param vref_nominal = 0.22419
.param vref_nominal = 0.2375
