# Band counts read 18 % low

The first transistor band count read 198 against about 242 expected for band 3 at tt. The restorer feeding the ripple counter started from the operating point, where the ring sits at its metastable level. Once the ring oscillated, its mean level moved, and the restorer's self-bias (1 Mohm into 100 fF) took about 20 ns to follow, so the counter saw no clock for the first 12 ns of the window.

The feedback resistor is now 200 kohm, and the restorer toggles about 4 ns after the ring starts, which is still far below any ring frequency. The count window opens three reference cycles after the band is set, as the search step does.
