# pfet_01v8 at W 0.42 µm and L 20 µm fails at ss

The bias reference device was first drawn as pfet_01v8 with W 0.42 µm and L 20 µm. At tt and ff it simulated, but at ss ngspice stopped with `Fatal: Pclm = -0.00102272 is not positive` for that bin (pshort_model.41), and the operating point and every analysis after it were aborted.

We widened the device to 0.5 µm, which lands in a bin with valid parameters at all three corners.

Note that pfet and nfet devices in the kit stop at L 20 µm, so longer devices are drawn as series stacks of separate instances.
