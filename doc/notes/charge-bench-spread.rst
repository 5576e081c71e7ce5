Charge spread of the first sequential testbench
===============================================

The first sequential charge run on the schematic printed a spread of 0.57 fC while the six
residuals lay within 0.023 fC of each other. The running minimum started at
1 fC, above every residual, so it was never replaced. The running minimum and
maximum now start at 1e9 and -1e9.
