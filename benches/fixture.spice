* Bench fixture shared by the top-level benches. The deck defines the enable drive Venable (node ens, inverted) and tloadoff.
.include surroundings.spice

* MACRO
Xdut vddpin 0 clk vref en 0 en 0 vbias run held clkctrl sel1 sel0 nesvolt
