* Declared nominal VREF, used by every bench and document
* VREF at code 32, tt, VDDA 1.5 V, 27 C, 2 pF next stage, schematic of the first cut, second sizing of the core (supply_current bench).
.param vref_nominal = 0.22419
