# Running figures in a deck with many analyses

The side-select deck measures eight settings in one run, each an operating point and two AC runs, and keeps the worst on-resistance and off-resistance across them. Its first form kept these as vectors made with `let`. ngspice files every vector under the plot of the analysis that was current when it was made, so after the next `op` the running figures were out of reach and every `if` on them failed with "no such vector".

The deck now keeps its running figures as control variables (`set`), which do not belong to a plot, and makes vectors only inside one setting.
