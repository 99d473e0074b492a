# Device tables

Written by `fadeage tables --scope full` at commit 339cfe7203c6, scope full.

The remainder share is each row's largest remainder over its largest capacitance, and the figure after it is how much of the row's remainder stays when the grid is coarsened to every other point (well above 1 for a remainder of the model's own, below 1 for quadrature error). The loop check gives its worst loop and terminal as a share of the bound of 10% or 0.2 aC; a geometry past 1 is refused.

| Kit | Geometry | Grid | Charge grid | Remainder share and coarsening, d g s b | Points added | Worst loop | Loop error | Status |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1 | 80 x 72 x 10 | 16 x 25 x 10 | d 2.09% (6.2) g 0.06% (0.18) s 2.75% (7.3) b 0.05% (0.31) | 3 | vds hl g: -0.105 aC against 0.000116 aC | 0.53 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.22u l=130.00n ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06 m=1 | 85 x 47 x 10 | 17 x 18 x 10 | d 1.27% (6) g 0.02% (0.1) s 1.67% (6.2) b 0.01% (0.13) | 3 | vbs hl s: 2.32 aC against 2.39 aC | 0.28 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1 | 80 x 81 x 10 | 16 x 28 x 10 | d 2.20% (6.9) g 0.05% (0.15) s 2.99% (8) b 0.12% (0.61) | 3 | vds full g: 0.148 aC against 0.000197 aC | 0.74 | written |
| ihp-sg13g2 | sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1 | 95 x 66 x 11 | 19 x 22 x 10 | d 2.93% (7.4) g 0.06% (0.14) s 3.71% (8.1) b 0.02% (0.16) | 4 | vds ll d: -1.75 aC against -1.3 aC | 2.27 | refused |
| ihp-sg13g2 | sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1 | 85 x 51 x 10 | 17 x 18 x 10 | d 1.51% (6.5) g 0.06% (0.16) s 2.13% (7.1) b 0.01% (0.16) | 0 | vds hl g: -0.092 aC against 3.65e-05 aC | 0.46 | written |
| ihp-sg13g2 | sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 | 160 x 55 x 12 | 32 x 19 x 11 | d 2.82% (8.5) g 0.06% (0.24) s 4.01% (9) b 0.04% (0.3) | 1 | vbs lh g: -0.0425 aC against 6.21e-05 aC | 0.21 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 | 155 x 52 x 12 | 31 x 18 x 11 | d 0.08% (0.65) g 0.07% (0.23) s 0.10% (0.93) b 0.03% (0.43) | 1 | vbs lh g: -0.0777 aC against 1.36e-05 aC | 0.39 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 | 145 x 55 x 12 | 29 x 19 x 11 | d 0.08% (0.54) g 0.07% (0.23) s 0.09% (0.76) b 0.03% (0.4) | 1 | vbs lh g: -0.0691 aC against 1.42e-05 aC | 0.35 | written |
| ihp-sg13g2 | sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1 | 145 x 109 x 11 | 29 x 39 x 11 | d 0.24% (0.44) g 0.65% (0.3) s 0.28% (0.62) b 0.88% (0.29) | 7 | vds full g: -0.734 aC against 0.000112 aC | 3.67 | refused |
| ihp-sg13g2 | sg13_lv_pmos w=3.36u l=130.00n ng=3 ad=8.064e-13 as=8.064e-13 pd=5.92e-06 ps=5.92e-06 m=1 | 90 x 47 x 11 | 18 x 18 x 10 | d 0.05% (0.67) g 0.02% (0.14) s 0.06% (0.82) b 0.01% (0.15) | 4 | vbs hl g: 0.165 aC against 1.93e-05 aC | 0.83 | written |
| ihp-sg13g2 | sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1 | 80 x 81 x 11 | 16 x 28 x 10 | d 0.12% (0.33) g 0.09% (0.16) s 0.09% (0.44) b 0.09% (0.4) | 4 | vbs full g: -0.178 aC against 4.51e-05 aC | 0.89 | written |
| ihp-sg13g2 | sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1 | 90 x 65 x 11 | 18 x 22 x 10 | d 0.08% (0.39) g 0.07% (0.23) s 0.09% (0.54) b 0.02% (0.17) | 4 | vds hl g: -0.448 aC against 9.69e-05 aC | 2.24 | refused |
| ihp-sg13g2 | sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 | 85 x 51 x 11 | 17 x 18 x 10 | d 0.07% (0.33) g 0.07% (0.18) s 0.08% (0.47) b 0.02% (0.18) | 1 | vds hl g: -0.113 aC against 8.41e-06 aC | 0.56 | written |
| sky130 | sky130_fd_pr__nfet_01v8 w=420000u l=150000u | 255 x 77 x 18 | 51 x 30 x 18 | d 1.37% (1.1) g 0.29% (0.55) s 2.23% (1.8) b 1.64% (0.86) | 5 | vbs lh s: 2.49 aC against 0.000116 aC | 12.44 | refused |
| sky130 | sky130_fd_pr__nfet_01v8 w=650000u l=150000u | 260 x 104 x 20 | 52 x 41 x 20 | d 1.15% (1.4) g 0.52% (0.79) s 2.39% (1.9) b 1.62% (1) | 5 | vbs lh b: -3.88 aC against -0.0356 aC | 19.21 | refused |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u | 250 x 104 x 20 | 50 x 41 x 20 | d 2.77% (1) g 1.15% (0.9) s 6.42% (1.4) b 3.96% (1) | 5 | vbs lh b: -15 aC against -0.0388 aC | 74.94 | refused |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u | 240 x 78 x 19 | 48 x 30 x 19 | d 2.92% (0.83) g 0.52% (0.55) s 6.64% (1.4) b 4.08% (0.88) | 5 | vbs lh s: 6.3 aC against 0.00365 aC | 31.47 | refused |
