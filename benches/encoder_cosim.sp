Monwin encoder d_cosim view: thermometer patterns in, codes out
* benches/encoder_cosim.sp. Proves spice/encoder.spice (Icarus through d_cosim): one pattern a
* period of 8 ns on therm1..therm63, set at clk_u (1.5 ns after clk rises, 50 ps edges); the
* code of the pattern set in period k is read from d0..d5 in period k+1 (at 6 ns), and at
* 7.5 ns of period k+1 dout must still hold it while the next pattern is already on therm.
* Prints cosim_errors = N: codes read that are not the expected ones (0 passes).
* Needs build/encoder/encoder.vvp (make cosim). Run from the project root.
*
* period  pattern                                   expected code
*   0    clean 0                                    0
*   1    clean 63                                  63
*   2    clean 32                                  32
*   3    clean 1                                    1
*   4    clean 62                                  62
*   5    clean 21 (010101)                         21
*   6    clean 42 (101010)                         42
*   7    20, therm11 low (lone bubble)             20
*   8    5, therm40 high (lone bit)                 5
*   9    DR-7 two-bit: one-hot 53 and 58           56
*  10    DR-7 three-bit: one-hot 53 and 58         55
*  11    62->1, odd groups old                     32
*  12    clean 33                                  33
*  13    clean 0                                    0

.include spice/encoder.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)

xenc clk
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63
+ d0 d1 d2 d3 d4 d5 vdd vss encoder_cosim

* The code read back as a number (each output against vdd/2).
bcode code 0 v = (v(d0) > {vdd}/2) + 2*(v(d1) > {vdd}/2) + 4*(v(d2) > {vdd}/2)
+ + 8*(v(d3) > {vdd}/2) + 16*(v(d4) > {vdd}/2) + 32*(v(d5) > {vdd}/2)

* Patterns of the table above, one a period: therm<k> is {vdd} where comparator k reads 1;
* each source steps only where its bit changes, 50 ps edges at clk_u.
vt1 therm1 0 pwl(0 0 9.5n 0 9.55n {vdd} 105.5n {vdd} 105.55n 0)
vt2 therm2 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 89.5n {vdd}
+ 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt3 therm3 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 89.5n {vdd}
+ 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt4 therm4 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 89.5n {vdd}
+ 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt5 therm5 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 89.5n {vdd}
+ 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt6 therm6 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt7 therm7 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt8 therm8 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt9 therm9 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt10 therm10 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt11 therm11 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 57.5n {vdd}
+ 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt12 therm12 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt13 therm13 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt14 therm14 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt15 therm15 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt16 therm16 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt17 therm17 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt18 therm18 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt19 therm19 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt20 therm20 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 65.5n {vdd}
+ 65.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt21 therm21 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 57.5n {vdd}
+ 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt22 therm22 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0
+ 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt23 therm23 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0
+ 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt24 therm24 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt25 therm25 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt26 therm26 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt27 therm27 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt28 therm28 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt29 therm29 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt30 therm30 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt31 therm31 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 105.5n {vdd} 105.55n 0)
vt32 therm32 0 pwl(0 0 9.5n 0 9.55n {vdd} 25.5n {vdd} 25.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0
+ 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt33 therm33 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0
+ 97.5n 0 97.55n {vdd} 105.5n {vdd} 105.55n 0)
vt34 therm34 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt35 therm35 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt36 therm36 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt37 therm37 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt38 therm38 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt39 therm39 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt40 therm40 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 65.5n 0 65.55n {vdd} 97.5n {vdd} 97.55n 0)
vt41 therm41 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt42 therm42 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 49.5n 0 49.55n {vdd} 57.5n {vdd} 57.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt43 therm43 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt44 therm44 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt45 therm45 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt46 therm46 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt47 therm47 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt48 therm48 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt49 therm49 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt50 therm50 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt51 therm51 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt52 therm52 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt53 therm53 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 89.5n {vdd} 89.55n 0)
vt54 therm54 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0)
vt55 therm55 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0)
vt56 therm56 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 81.5n {vdd} 81.55n 0 89.5n 0 89.55n {vdd} 97.5n {vdd} 97.55n 0)
vt57 therm57 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt58 therm58 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 73.5n 0 73.55n {vdd} 97.5n {vdd} 97.55n 0)
vt59 therm59 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 89.5n 0 89.55n {vdd} 97.5n {vdd} 97.55n 0)
vt60 therm60 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 89.5n 0 89.55n {vdd} 97.5n {vdd} 97.55n 0)
vt61 therm61 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 89.5n 0 89.55n {vdd} 97.5n {vdd} 97.55n 0)
vt62 therm62 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0 33.5n 0 33.55n {vdd} 41.5n {vdd}
+ 41.55n 0 89.5n 0 89.55n {vdd} 97.5n {vdd} 97.55n 0)
vt63 therm63 0 pwl(0 0 9.5n 0 9.55n {vdd} 17.5n {vdd} 17.55n 0)

.control
set num_threads=1
tran 10p 120n
compose expect values 0 63 32 1 62 21 42 20 5 56 55 32 33 0
let errors = 0
let k = 0
while k < 14
  * read in period k+1 at 6 ns (the code) and at 7.5 ns (held after the next pattern came):
  * the first time point after each instant (the code is flat there)
  let t_read = (k + 1) * 8e-9 + 6e-9
  let t_hold = (k + 1) * 8e-9 + 7.5e-9
  let c_read = v(code)[mean(time lt t_read) * length(time)]
  let c_hold = v(code)[mean(time lt t_hold) * length(time)]
  let want = expect[k]
  if abs(c_read - want) > 0.1
    let errors = errors + 1
    echo "period $&k: code $&c_read, expected $&want"
  end
  if abs(c_hold - want) > 0.1
    let errors = errors + 1
    echo "period $&k: code $&c_hold at the end of the next period, expected $&want"
  end
  let k = k + 1
end
echo "cosim_errors = $&errors"
.endc
.end
