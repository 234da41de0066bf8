# Comparator leakage with EN low

The first latch used minimum-length logic devices. With EN low, the supply current at ff_hot was 40 nA, nearly all of it subthreshold leakage through the two off pfets (W 0.84 µm, L 0.15 µm) of the gate that holds OUT low.

Every logic device in the comparator is now at L 0.5 µm. The disabled VDDD current is 0.045 nA at tt, 0.037 nA at ss_cold and 0.075 nA at ff_hot. The speed cost does not matter at a 1 kHz strobe.

These figures were taken at ngspice's default gmin, which adds 1.8 pA across every reverse-biased junction and dominates them. The comparator_off bench reads the leakage with a smaller gmin (design note on the comparator leakage read as gmin).
