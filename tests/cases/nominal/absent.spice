* Declared nominal VREF for the reader tests, without the parameter
.param vref_target = 0.22419
