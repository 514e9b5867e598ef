Comparator: swap charge sharing below 0.96
==========================================

With 2.6 pF holds the second comparison saw only 0.937 of the held difference. Part of the loss
was ordinary charge sharing with the StrongARM input, and part came from the crossbar moving on
the same edge as the end of the strobe, while the input devices were still in triode with their
full channel charge. Moving the swap 1 ns after the strobe edge recovered about 1%. We added a
four-stage long-L delay on ``swap`` inside the cell, so the crossbar waits for the reset, and
raised the holds to 4.8 pF. The share factor became 0.960 to 0.962 at tt on the nfet-input
version at 1.0 V.
