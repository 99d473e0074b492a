# Device tables

Written by `fadeage tables --scope full --kits sky130 ihp-sg13g2` at commit 45ce25ffb4c8, scope full.

The remainder share is each row's largest remainder over its largest capacitance, and the figure after it is how much of the row's remainder stays when the grid is coarsened to every other point (well above 1 for a remainder of the model's own, below 1 for quadrature error). The loop check gives its worst loop and terminal as a share of the bound of 10% or 0.2 aC. A geometry past 1 gets one more round inside the loops that miss. Its points count among the points added, and the error before it stands in brackets. A geometry still past 1 is refused.

| Kit | Geometry | Grid | Charge grid | Remainder share and coarsening, d g s b | Points added | Worst loop | Loop error | Status |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1 | 75 x 72 x 10 | 15 x 25 x 10 | d 2.07% (4.9) g 0.06% (0.13) s 2.68% (6) b 0.02% (0.14) | 2 | vds hl g: -0.129 aC against 0.000114 aC | 0.65 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.22u l=130.00n ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06 m=1 | 80 x 47 x 10 | 16 x 18 x 10 | d 1.24% (8) g 0.02% (0.15) s 1.62% (8.2) b 0.01% (0.15) | 2 | vbs hh s: 5.04 aC against 5.17 aC | 0.26 | written |
| ihp-sg13g2 | sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1 | 75 x 81 x 10 | 15 x 28 x 10 | d 2.19% (5.5) g 0.05% (0.13) s 2.94% (6.5) b 0.10% (0.61) | 2 | vbs full g: -0.161 aC against 9.62e-05 aC | 0.81 | written |
| ihp-sg13g2 | sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1 | 90 x 66 x 10 | 30 x 34 x 10 | d 2.94% (15) g 0.06% (1) s 3.69% (16) b 0.02% (0.18) | 26 | vds ll d: -1.4 aC against -1.3 aC | 0.53 (2.30 before) | written |
| ihp-sg13g2 | sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1 | 85 x 51 x 10 | 17 x 18 x 10 | d 1.49% (6.4) g 0.06% (0.16) s 2.09% (7) b 0.01% (0.16) | 0 | vds hl g: -0.092 aC against 3.58e-05 aC | 0.46 | written |
| ihp-sg13g2 | sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1 | 160 x 55 x 11 | 32 x 19 x 11 | d 2.82% (8.4) g 0.06% (0.24) s 3.97% (9) b 0.04% (0.31) | 0 | vbs lh g: -0.0505 aC against 6.08e-05 aC | 0.25 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 | 155 x 52 x 11 | 31 x 18 x 11 | d 0.08% (0.64) g 0.07% (0.23) s 0.10% (0.93) b 0.03% (0.42) | 0 | vbs lh g: -0.0734 aC against 1.37e-05 aC | 0.37 | written |
| ihp-sg13g2 | sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 | 145 x 55 x 11 | 29 x 19 x 11 | d 0.08% (0.54) g 0.07% (0.23) s 0.09% (0.76) b 0.03% (0.41) | 0 | vbs lh g: -0.0519 aC against 1.41e-05 aC | 0.26 | written |
| ihp-sg13g2 | sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1 | 140 x 107 x 10 | 40 x 51 x 10 | d 0.72% (0.41) g 2.19% (0.46) s 0.85% (0.45) b 2.78% (0.41) | 26 | vds full g: -0.186 aC against 0.000103 aC | 0.93 (2.20 before) | written |
| ihp-sg13g2 | sg13_lv_pmos w=3.36u l=130.00n ng=3 ad=8.064e-13 as=8.064e-13 pd=5.92e-06 ps=5.92e-06 m=1 | 85 x 47 x 10 | 17 x 18 x 10 | d 0.05% (0.46) g 0.02% (0.11) s 0.06% (0.58) b 0.01% (0.13) | 2 | vbs hh g: 0.0493 aC against 1.96e-05 aC | 0.25 | written |
| ihp-sg13g2 | sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1 | 75 x 81 x 10 | 15 x 28 x 10 | d 0.11% (0.29) g 0.09% (0.14) s 0.09% (0.34) b 0.09% (0.5) | 2 | vds full g: 0.153 aC against 8.03e-05 aC | 0.77 | written |
| ihp-sg13g2 | sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1 | 85 x 65 x 10 | 29 x 32 x 10 | d 0.07% (1.2) g 0.07% (1.3) s 0.08% (4) b 0.03% (0.2) | 24 | vds ll g: 0.0575 aC against 0.000111 aC | 0.29 (2.05 before) | written |
| ihp-sg13g2 | sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 | 85 x 51 x 10 | 17 x 18 x 10 | d 0.06% (0.32) g 0.07% (0.18) s 0.08% (0.47) b 0.02% (0.17) | 0 | vds hl g: -0.113 aC against 8.33e-06 aC | 0.56 | written |
| sky130 | sky130_fd_pr__nfet_01v8 w=420000u l=150000u | 250 x 77 x 17 | 50 x 30 x 37 | d 0.64% (14) g 0.00% (1.9) s 1.03% (14) b 0.01% (2.7) | 22 | vds hl d: -2.47 aC against -2.5 aC | 0.11 | written |
| sky130 | sky130_fd_pr__nfet_01v8 w=650000u l=150000u | 255 x 104 x 19 | 51 x 41 x 38 | d 0.60% (23) g 0.00% (2) s 0.97% (23) b 0.11% (12) | 22 | vds hl d: -3.43 aC against -3.47 aC | 0.11 | written |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u | 245 x 104 x 19 | 49 x 41 x 38 | d 0.65% (25) g 0.00% (2) s 1.12% (24) b 0.32% (19) | 22 | vbs hh s: -13.6 aC against -13.7 aC | 0.08 | written |
| sky130 | sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u | 235 x 78 x 18 | 47 x 30 x 37 | d 0.80% (15) g 0.00% (1.9) s 1.32% (15) b 0.04% (3.4) | 22 | vbs hh s: -5.79 aC against -5.84 aC | 0.09 | written |
