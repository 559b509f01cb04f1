# Bias reference

zebel_bias holds the self-biased current reference, its start-up and enable, the four output mirrors and the divider that sets the string ends (vhi, vlo). This note covers the reference. The divider is described in the note on control voltage, bias and loop sampling blocks (section Bias).

| Port | Direction | Notes |
|---|---|---|
| en | input | high to run, low parks every output off |
| ib_sf | output | 20 uA sourced into the follower's diode |
| ib_dcc | output | 20 uA sourced into the corrector's diode |
| ib_mon | output | 2 uA sourced into the clock monitor's diode |
| ib_mon8 | output | 2 uA sourced into the line monitor's diode |
| vhi, vlo | output | string ends, from the divider |

## Reference

The reference is a beta multiplier. The nfet mn1 (6/1.2 um) is diode-connected, mn2 (24/1.2 um, four units) has the source resistor, and a 1:1 pfet mirror (mp1, mp2) forces equal currents in the two branches, about 10 uA each. The outputs are copies of mp2: ib_sf and ib_dcc twice its width, ib_mon a narrow single device trimmed to a tenth of ib_sf. ib_mon8 (momon8, beside momon in the sketch) is a second copy of ib_mon for the line monitor.

```
vdda --+----------------+--------------+----------+----------+
       |                |              |          |          |
      mp1  gate pbias  mp2 diode      mosf       modcc      momon    gates on pbias
       |                |              |          |          |
     nbias            pbias          ib_sf      ib_dcc     ib_mon
       |                |
      mn1 diode        mn2  gate nbias
       |                |
       |               nsrc
       |                |
       |             rs1, rs2
       |                |
vssa --+----------------+
```

The pfets are the kit's low-vt devices (sky130_fd_pr__pfet_01v8_lvt), 2 um long for output resistance. The nfets run in moderate inversion, where the current falls roughly as 1/R^1.3 rather than the 1/R^2 of strong inversion. The resistor is the kit's n-diffusion resistor (sky130_fd_pr__res_generic_nd), whose sheet resistance moves by 10% at the resistor corners against 13.8% for res_high_po. Its positive temperature coefficient also works against the fall in mobility with temperature, which raised the first design's current from 20.3 uA at ff_n40C_1v89 to 31.6 uA at ff 125 °C 1.71 V, both with the resistors low. The resistor is drawn as two halves of 21.4 um. A single 42.8 um device stalled the bench's transient at the disable edge (timestep too small on nsrc at ss_n40C_1v71). The kit's junction diodes of this resistor print "IKR too small" warnings in every deck. The warning turns off the model's high-injection term, and these diodes sit within 0.1 V of zero bias.

## Start-up and enable

A weak pfet (0.42/8 um) pulls the node kick high while nbias is low, and the nfet msk (0.42/4 um) then pulls pbias towards vssa, so every pfet conducts and mp1 lifts nbias. Once nbias passes the trip point of msn (4/0.5 um) against the weak pfet, kick falls and msk turns off. At zero current nbias is at vssa and kick is high, so the start-up cannot rest there. The trip point lies between 0.51 V (ff 125 °C) and 0.66 V (ss −40 °C), and 62 mV (ff_n40C_1v89) to 138 mV (ss_125C_1v71) below the working nbias at every corner and crossing. Kick settles within 15 mV of vssa. These figures come from a DC sweep of msn against the weak pfet and a 2 us transient of zebel_bias with the testbench's loads, both with kit models in decks outside the project.

en low parks pbias at vdda and nbias at vssa and holds kick low, so every output is off and the start-up draws nothing. When en rises the start-up restarts the loop.

## Failure at ss −40 °C 1.71 V

The crossings run found 0.65 uA on ib_sf at ss −40 °C 1.71 V. The bias bench's deck of the first design, stopped at 2.9 us at that crossing, shows the cause:

| Node | Stuck state |
|---|---|
| kick | 1.687 V |
| pbias | 0.613 V |
| nbias | 0.616 V |
| ib_sf | 0.63 uA |

The first start-up pulled pbias towards nbias. With msk on, the pfet diode mp2 and the nfet diode mn1 sat in series across the supply, which at ss −40 °C left about 0.6 V for the nfet and 1.1 V for the pfet, both near threshold. nbias stayed below the trip point of the first msn (1/0.5 um), so kick stayed high and the start-up held the loop in this state indefinitely. The standard pfet also left little headroom. At 10 uA an 8/1 um pfet_01v8 needs a vsg of 1.19 V at tt and 1.29 V at ss −40 °C, against 0.68 V and 0.85 V for the lvt device (DC runs, kit models). With only the start-up changed, the first design came up at that crossing with 14.1 uA and pbias at 0.44 V in a sweep deck, close to the edge of mn2's saturation.

The fix has three parts: the start-up now pulls pbias towards vssa and trips at a lower nbias, the pfets are lvt devices (pbias near 0.9 V at ss −40 °C), and the n-diffusion resistor with the moderate-inversion nfets narrows the spread over corners.

## Results

Both designs were run with the bias testbench on the schematic: `signoff sim signoff/zebel.toml bias --corner C --samples 0` at the specification's corners and `signoff sim offline/zebel_offline.toml bias --corner C --samples 0` at the crossings. The first design is commit 5748cbc (runs build/bias/base_C, and base_ssn40 at ss −40 °C), the present one commit ef417c8 (runs build/bias/v4_C).

| Corner | ib_sf first (uA) | ib_sf now (uA) | ib_mon first (uA) | ib_mon now (uA) |
|---|---|---|---|---|
| tt_025C_1v80 | 20.30 | 19.76 | 2.01 | 2.00 |
| ss_125C_1v71 | 21.25 | 20.38 | 1.99 | 1.93 |
| ff_n40C_1v89 | 20.35 | 19.72 | 2.16 | 2.11 |
| ss −40 °C 1.71 V | 0.65 | 17.36 | 0.15 | 1.92 |
| ff 125 °C 1.71 V | 31.57 | 22.29 | 2.97 | 2.09 |
| tt, passives low | 27.66 | 22.55 | 2.54 | 2.24 |
| tt, passives high | 15.97 | 17.58 | 1.69 | 1.80 |

The rows are 17 to 23 uA for ib_sf and 1.7 to 2.3 uA for ib_mon, and the present design meets both at every corner and crossing. ib_dcc equals ib_sf at every corner. The margins are small at the crossings (2% at ss −40 °C, 2% at tt with the passives low), because the residual spread is set by the resistor corner and temperature together.

| Corner | start-up (ns) | restart (ns) | outputs with en low (nA) |
|---|---|---|---|
| tt_025C_1v80 | 94 | 58 | 0.71 |
| ss_125C_1v71 | 174 | 130 | 5.6 |
| ff_n40C_1v89 | 60 | 34 | 0.48 |
| ss −40 °C 1.71 V | 134 | 72 | 0.57 |
| ff 125 °C 1.71 V | 126 | 98 | 140 |
| tt, passives low | 96 | 60 | 0.71 |
| tt, passives high | 94 | 56 | 0.71 |

A wider sweep covered the five process corners (tt, ss, ff, sf, fs), −40 and 125 °C, 1.71 and 1.89 V and the resistors low and high, 40 points in all, with a 2 us transient of zebel_bias and the testbench's loads in a deck outside the project (kit models). The reference started and settled at every point, with kick at most 19 mV. ib_sf ranged from 14.9 uA (ff −40 °C 1.71 V, resistors high) to 26.8 uA (ss 125 °C 1.89 V, resistors low). It left 17 to 23 uA at 16 of the 40 points, every one cold with the resistors high or hot with them low, except ss −40 °C 1.89 V with them low (23.3 uA). The crossings pair the slow process with the cold and the fast process with the hot, where the process corner offsets part of the temperature and resistor shift, so they stay inside. No row is judged at these points. The resistor corner alone moves the current by 11 to 14% (tt, passives low and high), so a tighter current over them would need a trim or a reference outside the die.

The line and cell testbenches, which include zebel_bias, ran at tt_025C_1v80 with commit ef417c8 and gave lock_low 386.8 MHz, band_overlap 26.9%, tap error 2.2 ps, lead error 3.8 ps and cell rise and fall 24.9 ps, against 386.9 MHz, 26.3%, 2.2, 3.7 and 24.9 ps on the pending list.

The lvt output pfets leak at vsg = 0 when hot, so the three outputs carry 140 nA together with en low at ff 125 °C (0.56 nA in the first design), 0.3% of their on current.

The sizes were found with sweep decks outside the project (each candidate at the seven corners, the same loads as the testbench, kit models). Wider nfets go further towards weak inversion, which lowers the resistor's share of the spread but raises the temperature's, and at 24/1 um the start-up no longer released at ff −40 °C. mn1 at 8/1 um with mn2 at 32/1 um stalled the transient at the disable edge, as did the single-piece resistor.

## Disable edge

With the bias enable falling, xmoffn parks nbias at vssa and mn2 turns off, which left the resistor's top node (nsrc) floating behind the n-diffusion resistor's junctions. The loop bench's enable cycle stopped there twice with "Timestep too small" at 67.8 ns, and a deck of the bias alone with its enable through a kit inverter stopped 0.77 ns after the enable fell, at node nsrc (tt_025C_1v80, both decks outside the project's benches). A minimum nfet (xmoffs) now parks nsrc at vssa while the bias is off. The same deck then runs through the disable and restarts to 19.76 uA, and the bias bench at the three corners gives the same currents as before to the last digit printed.
