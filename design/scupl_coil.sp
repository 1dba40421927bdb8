* SCUPL tank coil, lumped, outside the drawn core

* Each half is 1.2854 nH with Q = 12 at 8 GHz, so R = 2 pi 8 GHz L / 12 = 5.385 ohm.
* The halves are not coupled, as the specification gives one lumped value per half.
.subckt scupl_coil vdd lp ln
Lp vdd midp 1.2854n
Rp midp lp 5.385
Ln vdd midn 1.2854n
Rn midn ln 5.385
.ends scupl_coil
