# Lock point 14 mV low from the regulator's offset

The first spur bench run at tt put the lock point in band 2 at vring 433 mV, where the loop bench's band search had found band 3 at 450 mV. The model's vring_at takes reg_offset_v as the intercept of a line of slope reg_gain, but the regulator fit gives reg_offset_v as vring minus vctrl at the 0.45 V preset. With reg_gain at 0.96 to 0.97, vring at the preset came out 12 mV (ff_cold) to 18 mV (ss_hot) low, which moved the searched band and the lock point.

The regulator's fit now also gives the line's intercept (reg_line_v), and every bench that uses the model's band search and lock point (model, spur, duty, supply and budget) takes it. The transistor run at tt agrees: vctrl at 447.30 mV gave vring at 450.12 mV, against 450.07 mV from the corrected line, and the searched band is band 3 as in the loop bench.

The model bench's fit had handed the same offset to the same functions, so its searched band, lock point and Kvco at each N had sat at a vring 12 to 18 mV low. Its fit file now carries the intercept, which the real-number regulator model also takes.
