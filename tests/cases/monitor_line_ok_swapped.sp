* the waveforms of monitor_line_ok.sp with the 400 and 560 MHz copies swapped, so the worst lies in another copy
* each edge takes 50 ps, so a time between two crossings equals the time between the edges' starts
vdd vdd 0 1.8

* 560 MHz, held low: last edge 300 ns, fall 100 ns later, back at 600 ns, rise 5 ns later
vp560l ph8_560_low 0 pwl(0 0 100n 0 100.05n 1.8 300n 1.8 300.05n 0 600n 0 600.05n 1.8)
vk560l ok_560_low 0 pwl(0 1.8 400n 1.8 400.05n 0 605n 0 605.05n 1.8)

* 560 MHz, held high: last edge 290 ns, fall 50 ns later, back at 610 ns, rise 20 ns later, a drop at 800 ns
vp560h ph8_560_high 0 pwl(0 0 290n 0 290.05n 1.8 610n 1.8 610.05n 0)
vk560h ok_560_high 0 pwl(0 1.8 340n 1.8 340.05n 0 630n 0 630.05n 1.8 800n 1.8 800.05n 0 801n 0 801.05n 1.8)

* 400 MHz, held low: last edge 250 ns, fall 150 ns later, back at 700 ns, rise 3 ns later
vp400l ph8_400_low 0 pwl(0 0 100n 0 100.05n 1.8 250n 1.8 250.05n 0 700n 0 700.05n 1.8)
vk400l ok_400_low 0 pwl(0 1.8 400n 1.8 400.05n 0 703n 0 703.05n 1.8)

* 400 MHz, held high: last edge 280 ns, fall 120 ns later, back at 650 ns, rise 10 ns later, a drop at 150 ns
vp400h ph8_400_high 0 pwl(0 0 280n 0 280.05n 1.8 650n 1.8 650.05n 0)
vk400h ok_400_high 0 pwl(0 1.8 150n 1.8 150.05n 0 151n 0 151.05n 1.8 400n 1.8 400.05n 0 660n 0 660.05n 1.8)
