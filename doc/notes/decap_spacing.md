# Decoupling plates too close on Metal5

When the bias diode and the tails lost fingers, the two mirror grids of the core grew shorter, and the bias and ptat decoupling capacitors, each centred on its grid, came within 0.56 um of each other. Their Metal5 bottom plates are 15.2 um wide, so the wide-metal rule (0.6 um beside metal wider than 10 um over a run above 10 um) applied. The kit's DRC deck passed the layout. Our own rule check counted one gap, and the row wide_spacing_violations of the sign-off failed. The decoupling capacitors went from 14 to 13 um on a side, which opens the gap to about 1.6 um for 14% less decoupling on each net, and the check reads 0 again.
