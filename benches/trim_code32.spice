* Trim bus at code 32 with its driver unpowered
* Every input low through the driver's 1 kOhm, as the FSM leaves the bus before RST_N (bit 5 is driven inverted).
Rbit0 trim0 0 1k
Rbit1 trim1 0 1k
Rbit2 trim2 0 1k
Rbit3 trim3 0 1k
Rbit4 trim4 0 1k
Rbit5n trim5_n 0 1k
