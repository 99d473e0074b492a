# Device tables

Written by `fadeage tables --scope full` at commit 8ce5bd92423f, scope full.

The remainder share is each row's largest remainder over its largest capacitance, and the figure after it is how much of the row's remainder stays when the grid is coarsened to every other point (well above 1 for a remainder of the model's own, below 1 for quadrature error). The loop check gives its worst loop and terminal as a share of the bound of 10% or 0.2 aC; a geometry past 1 is refused.

| Kit | Geometry | Grid | Charge grid | Remainder share and coarsening, d g s b | Points added | Worst loop | Loop error | Status |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1 | 75 x 72 x 10 | 15 x 25 x 10 | d 2.08% (5) g 0.06% (0.13) s 2.74% (6.1) b 0.05% (0.3) | 2 | vds hl g: -0.129 aC against 0.000116 aC | 0.65 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.22u l=130.00n ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06 m=1 | 80 x 47 x 10 | 16 x 18 x 10 | d 1.27% (8.1) g 0.02% (0.15) s 1.66% (8.2) b 0.01% (0.15) | 2 | vbs hh s: 5.24 aC against 5.38 aC | 0.26 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1 | 75 x 81 x 10 | 15 x 28 x 10 | d 2.20% (5.5) g 0.05% (0.13) s 2.99% (6.5) b 0.12% (0.59) | 2 | vbs full g: -0.152 aC against 9.55e-05 aC | 0.76 | written |
| ihp-sg13g2 | sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1 | 90 x 66 x 10 | 18 x 22 x 10 | d 2.93% (6.4) g 0.06% (0.14) s 3.71% (6.9) b 0.02% (0.16) | 2 | vds ll d: -1.75 aC against -1.3 aC | 2.28 | refused |
| ihp-sg13g2 | sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1 | 85 x 51 x 10 | 17 x 18 x 10 | d 1.51% (6.5) g 0.06% (0.16) s 2.13% (7.1) b 0.01% (0.16) | 0 | vds hl g: -0.092 aC against 3.65e-05 aC | 0.46 | written |
| ihp-sg13g2 | sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 | 160 x 55 x 11 | 32 x 19 x 11 | d 2.82% (8.5) g 0.06% (0.24) s 4.01% (9) b 0.04% (0.3) | 0 | vbs lh g: -0.0425 aC against 6.21e-05 aC | 0.21 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 | 155 x 52 x 11 | 31 x 18 x 11 | d 0.08% (0.65) g 0.07% (0.23) s 0.10% (0.93) b 0.03% (0.43) | 0 | vbs lh g: -0.0777 aC against 1.36e-05 aC | 0.39 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 | 145 x 55 x 11 | 29 x 19 x 11 | d 0.08% (0.54) g 0.07% (0.23) s 0.09% (0.76) b 0.03% (0.4) | 0 | vbs lh g: -0.0691 aC against 1.42e-05 aC | 0.35 | written |
| ihp-sg13g2 | sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1 | 140 x 107 x 10 | 28 x 39 x 10 | d 0.66% (0.37) g 2.20% (0.38) s 0.79% (0.43) b 2.63% (0.35) | 2 | vds full g: -0.757 aC against 0.000112 aC | 3.79 | refused |
| ihp-sg13g2 | sg13_lv_pmos w=3.36u l=130.00n ng=3 ad=8.064e-13 as=8.064e-13 pd=5.92e-06 ps=5.92e-06 m=1 | 85 x 47 x 10 | 17 x 18 x 10 | d 0.05% (0.48) g 0.02% (0.11) s 0.06% (0.59) b 0.01% (0.13) | 2 | vbs hh g: 0.0426 aC against 1.96e-05 aC | 0.21 | written |
| ihp-sg13g2 | sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1 | 75 x 81 x 10 | 15 x 28 x 10 | d 0.12% (0.29) g 0.09% (0.14) s 0.09% (0.34) b 0.09% (0.39) | 2 | vds full g: 0.153 aC against 0.000103 aC | 0.77 | written |
| ihp-sg13g2 | sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1 | 85 x 65 x 10 | 17 x 22 x 10 | d 0.07% (0.44) g 0.07% (0.24) s 0.09% (0.59) b 0.02% (0.16) | 2 | vds ll g: 0.41 aC against 8.46e-05 aC | 2.05 | refused |
| ihp-sg13g2 | sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 | 85 x 51 x 10 | 17 x 18 x 10 | d 0.07% (0.33) g 0.07% (0.18) s 0.08% (0.47) b 0.02% (0.18) | 0 | vds hl g: -0.113 aC against 8.41e-06 aC | 0.56 | written |
| sky130 | sky130_fd_pr__nfet_01v8 w=420000u l=150000u | 250 x 77 x 17 | 50 x 30 x 17 | d 1.37% (1.1) g 0.29% (0.54) s 2.21% (1.6) b 1.75% (0.85) | 2 | vbs lh b: -3.07 aC against -0.000133 aC | 15.34 | refused |
| sky130 | sky130_fd_pr__nfet_01v8 w=650000u l=150000u | 255 x 104 x 19 | 51 x 41 x 19 | d 1.15% (1.2) g 0.52% (0.64) s 2.38% (1.7) b 1.63% (0.89) | 2 | vbs lh b: -4.76 aC against -0.0356 aC | 23.64 | refused |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u | 245 x 104 x 19 | 49 x 41 x 19 | d 2.64% (0.86) g 1.15% (0.73) s 6.38% (1.3) b 3.97% (0.89) | 2 | vbs lh b: -18.5 aC against -0.0388 aC | 92.19 | refused |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u | 235 x 78 x 18 | 47 x 30 x 18 | d 2.88% (1) g 0.52% (0.67) s 6.59% (1.3) b 4.07% (1) | 2 | vbs lh s: 7.75 aC against 0.00365 aC | 38.73 | refused |
