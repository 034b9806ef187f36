chukar function: decisions after power-up calibration
* ------------------------------------------------------------------------------
* function.sp    whole circuit with logic, twenty decisions after calibration
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar

.include cells.inc
.include fixture.inc
.include digital.inc
.include logic.inc

.param vcm = 0.9
vripple_on ripple_on    0            0

* ------------------------------------------------------------------------------
* Input sequence
* ------------------------------------------------------------------------------

* Each value is applied 2 ns after the previous rising edge, so the preamp has
* 18 ns to leave an opposite 300 mV decision. Decisions start at 1810 ns,
* after done.
vinput     vd           0            pwl(0 0 1791.95n 0 1792.05n 2m 1811.95n 2m
+ 1812.05n -2m 1831.95n -2m 1832.05n 10m 1851.95n 10m
+ 1852.05n -10m 1871.95n -10m 1872.05n 300m 1891.95n 300m
+ 1892.05n -300m 1911.95n -300m 1912.05n 2m 1931.95n 2m
+ 1932.05n -300m 1951.95n -300m 1952.05n 2m 1971.95n 2m
+ 1972.05n -2m 1991.95n -2m 1992.05n 300m 2011.95n 300m
+ 2012.05n -2m 2031.95n -2m 2032.05n -10m 2051.95n -10m
+ 2052.05n 10m 2071.95n 10m 2072.05n -300m 2091.95n -300m
+ 2092.05n 10m 2111.95n 10m 2112.05n 300m 2131.95n 300m
+ 2132.05n -10m 2151.95n -10m 2152.05n 2m 2171.95n 2m
+ 2172.05n -2m)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.meas tran vin01  find v(vd)  at = 1810.05n
.meas tran out01  find v(out) at = 1825.05n
.meas tran vin02  find v(vd)  at = 1830.05n
.meas tran out02  find v(out) at = 1845.05n
.meas tran vin03  find v(vd)  at = 1850.05n
.meas tran out03  find v(out) at = 1865.05n
.meas tran vin04  find v(vd)  at = 1870.05n
.meas tran out04  find v(out) at = 1885.05n
.meas tran vin05  find v(vd)  at = 1890.05n
.meas tran out05  find v(out) at = 1905.05n
.meas tran vin06  find v(vd)  at = 1910.05n
.meas tran out06  find v(out) at = 1925.05n
.meas tran vin07  find v(vd)  at = 1930.05n
.meas tran out07  find v(out) at = 1945.05n
.meas tran vin08  find v(vd)  at = 1950.05n
.meas tran out08  find v(out) at = 1965.05n
.meas tran vin09  find v(vd)  at = 1970.05n
.meas tran out09  find v(out) at = 1985.05n
.meas tran vin10  find v(vd)  at = 1990.05n
.meas tran out10  find v(out) at = 2005.05n
.meas tran vin11  find v(vd)  at = 2010.05n
.meas tran out11  find v(out) at = 2025.05n
.meas tran vin12  find v(vd)  at = 2030.05n
.meas tran out12  find v(out) at = 2045.05n
.meas tran vin13  find v(vd)  at = 2050.05n
.meas tran out13  find v(out) at = 2065.05n
.meas tran vin14  find v(vd)  at = 2070.05n
.meas tran out14  find v(out) at = 2085.05n
.meas tran vin15  find v(vd)  at = 2090.05n
.meas tran out15  find v(out) at = 2105.05n
.meas tran vin16  find v(vd)  at = 2110.05n
.meas tran out16  find v(out) at = 2125.05n
.meas tran vin17  find v(vd)  at = 2130.05n
.meas tran out17  find v(out) at = 2145.05n
.meas tran vin18  find v(vd)  at = 2150.05n
.meas tran out18  find v(out) at = 2165.05n
.meas tran vin19  find v(vd)  at = 2170.05n
.meas tran out19  find v(out) at = 2185.05n
.meas tran vin20  find v(vd)  at = 2190.05n
.meas tran out20  find v(out) at = 2205.05n

* supply over the twenty decisions
.meas tran isupply  avg i(vsupply) from = 1810n to = 2210n
.meas tran t_done   when v(done) = {0.5 * vdd} rise = 1

* preamp operating point, clock low, input at zero
.meas tran op_inp_i  find v(xdut.inp_i)          at = 1785n
.meas tran op_tail   find v(xdut.xpreamp.tail)   at = 1785n
.meas tran op_srcp   find v(xdut.xpreamp.srcp)   at = 1785n
.meas tran op_srcn   find v(xdut.xpreamp.srcn)   at = 1785n
.meas tran op_outp   find v(xdut.outp)           at = 1785n
.meas tran op_outn   find v(xdut.outn)           at = 1785n
.meas tran op_auxp   find v(xdut.auxp)           at = 1785n
.meas tran op_auxn   find v(xdut.auxn)           at = 1785n

* KLU halves the run time of the whole circuit
.option klu
.tran 1n 2240n
.end
