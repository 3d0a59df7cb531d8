# Plots

This page and the plots beside it are written by quoin/plots.py (`make plots`).

The table below names each plot and the run it comes from.

| Plot | Run |
|------|-----|
| [Open-loop gain and phase](openloop.png) | openloop bench at tt (ol_high.dat, gain-1 code, 0.2 V input common mode), transistors, extracted pga_core |
| [Closed-loop response from the EMF](closedloop.png) | closedloop bench at tt (cl_g1.dat to cl_g8.dat), transistors, extracted pga_core |
| [Step response at gain 4](settling.png) | settling bench at tt (step_up_c.dat), transistors, extracted pga_core |
| [Noise density](noise.png) | the tt rows of doc/results/noise.csv (make noise: .noise on the model fitted at each corner); source and load resistors noiseless |
| [THD against amplitude](thd.png) | the tt rows of doc/results/thd.csv (make thd: model fitted at each corner, rated load, 1 kOhm sources) |
| [Negative-Miller sweep](nmc.png) | make nmc: extracted pga_core at tt from build/signoff/quoin_pga.sim.nmc/spec/nmc/tt; retuned rows meet pm_diff 78.41 deg and pm_cm 68.01 deg (the design at Cnm 1 unit a side) |
| [Overdrive recovery at gain 8](recovery.png) | recovery bench at tt (rec_pos.dat, rec_neg.dat), transistors, extracted pga_core |
| [Drawn core](../pga_core_layout.png) | layout/render.py from build/gds/pga_core.gds |
