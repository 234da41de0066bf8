* Bench-forced start of the generator, for reference runs
* A 50 nA pulse into the generator's gate node starts the loop whatever the start-up circuit does.
* The deck sets t_force and turns the pulse off with alter before the run it measures.
Iforce 0 xtop.xcore.ng pwl(0 0 {t_force} 0 {t_force + 1u} 50n {t_force + 200u} 50n {t_force + 201u} 0)
