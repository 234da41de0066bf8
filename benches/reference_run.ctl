* Reference run with a start forced by the bench
* The final value comes from a core that the bench starts, so a core that never starts cannot pass
* by sitting still inside a band around its own end value. Needs the shell variables reference_stop
* (the run's length) and reference_from (the start of the averaging window); leaves vfinal and
* vnominal in the const plot and turns the forcing pulse off for the run that follows.
.control
setplot const
let vfinal = 0
let vnominal = 0
save vref vtarget_src
tran 2u $reference_stop uic
meas tran vref_reference avg v(vref) from=$reference_from to=$reference_stop
let vfinal = vref_reference
let vnominal = v(vtarget_src)[0]
alter iforce pwl = [ 0 0 1 0 ]
.endc
