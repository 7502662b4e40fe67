# Bank unit study

Written by studies/bank_unit/explore.py, which is run in place of editing this file, at commit fcf9a80. Every figure is of the unit's schematic with the kit's models at 2.48 GHz, with no layout parasitics, and (ratio - 1) Q on is the switch's figure of merit.

| Design | MIM side (um) | Switch W (um) | Bias | Corner | C on (fF) | Q on | C off (fF) | Q off | Ratio | (ratio - 1) Q on |
|---|---|---|---|---|---|---|---|---|---|---|
| library unit | 2.2 | 3.0 | rhigh 2 x 17.0 um | tt 27 C | 3.805 | 78.9 | 1.233 | 6.8 | 3.09 | 165 |
| library unit | 2.2 | 3.0 | rhigh 2 x 17.0 um | ss 85 C | 4.168 | 61.6 | 1.277 | 7.1 | 3.26 | 139 |
| library unit | 2.2 | 3.0 | rhigh 2 x 17.0 um | ss 0 C | 4.167 | 72.2 | 1.260 | 7.9 | 3.31 | 167 |
| library unit | 2.2 | 3.0 | rhigh 2 x 17.0 um | ff 0 C | 3.442 | 92.0 | 1.194 | 6.1 | 2.88 | 173 |
| library unit | 2.2 | 3.0 | rhigh 2 x 17.0 um | ff 85 C | 3.443 | 78.2 | 1.209 | 5.4 | 2.85 | 144 |
| rhigh, small MIM | 1.6 | 1.0 | rhigh 2 x 17.0 um | tt 27 C | 2.046 | 45.0 | 0.687 | 3.9 | 2.98 | 89 |
| rhigh, small MIM | 1.6 | 1.0 | rhigh 2 x 17.0 um | ss 85 C | 2.238 | 34.9 | 0.704 | 4.0 | 3.18 | 76 |
| rhigh, small MIM | 1.6 | 1.0 | rhigh 2 x 17.0 um | ss 0 C | 2.238 | 40.6 | 0.688 | 4.3 | 3.25 | 91 |
| rhigh, small MIM | 1.6 | 1.0 | rhigh 2 x 17.0 um | ff 0 C | 1.855 | 53.2 | 0.677 | 3.6 | 2.74 | 93 |
| rhigh, small MIM | 1.6 | 1.0 | rhigh 2 x 17.0 um | ff 85 C | 1.855 | 45.4 | 0.693 | 3.2 | 2.67 | 76 |
| rhigh, small MIM | 1.6 | 2.0 | rhigh 2 x 17.0 um | tt 27 C | 2.048 | 95.0 | 0.843 | 6.1 | 2.43 | 136 |
| rhigh, small MIM | 1.6 | 2.0 | rhigh 2 x 17.0 um | ss 85 C | 2.240 | 74.2 | 0.876 | 6.3 | 2.56 | 115 |
| rhigh, small MIM | 1.6 | 2.0 | rhigh 2 x 17.0 um | ss 0 C | 2.239 | 86.7 | 0.863 | 6.9 | 2.60 | 138 |
| rhigh, small MIM | 1.6 | 2.0 | rhigh 2 x 17.0 um | ff 0 C | 1.856 | 111.2 | 0.816 | 5.6 | 2.27 | 142 |
| rhigh, small MIM | 1.6 | 2.0 | rhigh 2 x 17.0 um | ff 85 C | 1.856 | 94.7 | 0.828 | 5.0 | 2.24 | 118 |
| rhigh, small MIM | 1.8 | 1.5 | rhigh 2 x 17.0 um | tt 27 C | 2.573 | 55.5 | 0.831 | 4.5 | 3.10 | 116 |
| rhigh, small MIM | 1.8 | 1.5 | rhigh 2 x 17.0 um | ss 85 C | 2.815 | 43.2 | 0.855 | 4.7 | 3.29 | 99 |
| rhigh, small MIM | 1.8 | 1.5 | rhigh 2 x 17.0 um | ss 0 C | 2.815 | 50.4 | 0.838 | 5.2 | 3.36 | 119 |
| rhigh, small MIM | 1.8 | 1.5 | rhigh 2 x 17.0 um | ff 0 C | 2.330 | 65.2 | 0.814 | 4.1 | 2.86 | 121 |
| rhigh, small MIM | 1.8 | 1.5 | rhigh 2 x 17.0 um | ff 85 C | 2.330 | 55.6 | 0.830 | 3.7 | 2.81 | 101 |
| MOS bias | 1.6 | 1.0 | pmos pull-up, L 5.0 um | tt 27 C | 2.046 | 45.2 | 1.031 | 43.1 | 1.98 | 45 |
| MOS bias | 1.6 | 1.0 | pmos pull-up, L 5.0 um | ss 85 C | 2.237 | 35.0 | 1.069 | 53.0 | 2.09 | 38 |
| MOS bias | 1.6 | 1.0 | pmos pull-up, L 5.0 um | ss 0 C | 2.238 | 40.8 | 1.070 | 39.3 | 2.09 | 45 |
| MOS bias | 1.6 | 1.0 | pmos pull-up, L 5.0 um | ff 0 C | 1.855 | 53.5 | 0.987 | 40.6 | 1.88 | 47 |
| MOS bias | 1.6 | 1.0 | pmos pull-up, L 5.0 um | ff 85 C | 1.855 | 45.5 | 0.986 | 53.1 | 1.88 | 40 |
| MOS bias | 1.6 | 2.0 | pmos pull-up, L 5.0 um | tt 27 C | 2.048 | 95.2 | 1.122 | 56.6 | 1.82 | 79 |
| MOS bias | 1.6 | 2.0 | pmos pull-up, L 5.0 um | ss 85 C | 2.240 | 74.2 | 1.173 | 70.0 | 1.91 | 68 |
| MOS bias | 1.6 | 2.0 | pmos pull-up, L 5.0 um | ss 0 C | 2.239 | 86.9 | 1.173 | 51.8 | 1.91 | 79 |
| MOS bias | 1.6 | 2.0 | pmos pull-up, L 5.0 um | ff 0 C | 1.856 | 111.5 | 1.066 | 53.1 | 1.74 | 82 |
| MOS bias | 1.6 | 2.0 | pmos pull-up, L 5.0 um | ff 85 C | 1.856 | 94.8 | 1.066 | 69.6 | 1.74 | 70 |
| MOS bias | 1.8 | 1.5 | pmos pull-up, L 5.0 um | tt 27 C | 2.573 | 55.7 | 1.209 | 44.3 | 2.13 | 63 |
| MOS bias | 1.8 | 1.5 | pmos pull-up, L 5.0 um | ss 85 C | 2.815 | 43.3 | 1.252 | 54.9 | 2.25 | 54 |
| MOS bias | 1.8 | 1.5 | pmos pull-up, L 5.0 um | ss 0 C | 2.815 | 50.6 | 1.253 | 40.7 | 2.25 | 63 |
| MOS bias | 1.8 | 1.5 | pmos pull-up, L 5.0 um | ff 0 C | 2.330 | 65.5 | 1.160 | 41.4 | 2.01 | 66 |
| MOS bias | 1.8 | 1.5 | pmos pull-up, L 5.0 um | ff 85 C | 2.330 | 55.7 | 1.159 | 54.2 | 2.01 | 56 |
| MOS bias | 2.2 | 3.0 | pmos pull-up, L 5.0 um | tt 27 C | 3.805 | 79.0 | 1.642 | 52.4 | 2.32 | 104 |
| MOS bias | 2.2 | 3.0 | pmos pull-up, L 5.0 um | ss 85 C | 4.168 | 61.6 | 1.702 | 65.9 | 2.45 | 89 |
| MOS bias | 2.2 | 3.0 | pmos pull-up, L 5.0 um | ss 0 C | 4.167 | 72.4 | 1.702 | 48.6 | 2.45 | 105 |
| MOS bias | 2.2 | 3.0 | pmos pull-up, L 5.0 um | ff 0 C | 3.442 | 92.2 | 1.575 | 48.3 | 2.18 | 109 |
| MOS bias | 2.2 | 3.0 | pmos pull-up, L 5.0 um | ff 85 C | 3.443 | 78.3 | 1.576 | 63.4 | 2.18 | 93 |
| NMOS bias | 1.5 | 1.2 | nmos pull-up, L 5.0 um | tt 27 C | 1.807 | 62.3 | 0.483 | 14178.2 | 3.74 | 171 |
| NMOS bias | 1.5 | 1.2 | nmos pull-up, L 5.0 um | ss 85 C | 1.975 | 48.4 | 0.505 | 13314.5 | 3.91 | 141 |
| NMOS bias | 1.5 | 1.2 | nmos pull-up, L 5.0 um | ss 0 C | 1.975 | 56.5 | 0.496 | 170787.0 | 3.98 | 169 |
| NMOS bias | 1.5 | 1.2 | nmos pull-up, L 5.0 um | ff 0 C | 1.638 | 73.5 | 0.479 | 3675.9 | 3.42 | 178 |
| NMOS bias | 1.5 | 1.2 | nmos pull-up, L 5.0 um | ff 85 C | 1.638 | 62.5 | 0.685 | 485.0 | 2.39 | 87 |
| NMOS bias | 1.6 | 1.2 | nmos pull-up, L 5.0 um | tt 27 C | 2.047 | 55.0 | 0.499 | 13732.8 | 4.10 | 171 |
| NMOS bias | 1.6 | 1.2 | nmos pull-up, L 5.0 um | ss 85 C | 2.238 | 42.7 | 0.521 | 12914.0 | 4.30 | 141 |
| NMOS bias | 1.6 | 1.2 | nmos pull-up, L 5.0 um | ss 0 C | 2.238 | 49.9 | 0.511 | 165741.0 | 4.38 | 168 |
| NMOS bias | 1.6 | 1.2 | nmos pull-up, L 5.0 um | ff 0 C | 1.855 | 64.9 | 0.496 | 3550.2 | 3.74 | 178 |
| NMOS bias | 1.6 | 1.2 | nmos pull-up, L 5.0 um | ff 85 C | 1.855 | 55.2 | 0.721 | 461.2 | 2.57 | 87 |
| NMOS bias | 1.7 | 1.4 | nmos pull-up, L 5.0 um | tt 27 C | 2.302 | 57.7 | 0.562 | 15369.5 | 4.10 | 179 |
| NMOS bias | 1.7 | 1.4 | nmos pull-up, L 5.0 um | ss 85 C | 2.519 | 44.9 | 0.586 | 14471.9 | 4.30 | 148 |
| NMOS bias | 1.7 | 1.4 | nmos pull-up, L 5.0 um | ss 0 C | 2.518 | 52.4 | 0.576 | 178609.0 | 4.37 | 177 |
| NMOS bias | 1.7 | 1.4 | nmos pull-up, L 5.0 um | ff 0 C | 2.086 | 68.0 | 0.556 | 3960.4 | 3.75 | 187 |
| NMOS bias | 1.7 | 1.4 | nmos pull-up, L 5.0 um | ff 85 C | 2.086 | 57.8 | 0.786 | 483.8 | 2.65 | 96 |
| NMOS bias | 2.0 | 1.6 | nmos pull-up, L 5.0 um | tt 27 C | 3.158 | 48.6 | 0.655 | 16192.9 | 4.82 | 186 |
| NMOS bias | 2.0 | 1.6 | nmos pull-up, L 5.0 um | ss 85 C | 3.457 | 37.8 | 0.681 | 15301.8 | 5.07 | 154 |
| NMOS bias | 2.0 | 1.6 | nmos pull-up, L 5.0 um | ss 0 C | 3.457 | 44.2 | 0.670 | 181295.0 | 5.16 | 184 |
| NMOS bias | 2.0 | 1.6 | nmos pull-up, L 5.0 um | ff 0 C | 2.858 | 57.1 | 0.649 | 4147.8 | 4.41 | 195 |
| NMOS bias | 2.0 | 1.6 | nmos pull-up, L 5.0 um | ff 85 C | 2.858 | 48.6 | 0.913 | 471.9 | 3.13 | 104 |
| NMOS bias | 2.2 | 2.0 | nmos pull-up, L 5.0 um | tt 27 C | 3.804 | 51.2 | 0.787 | 19172.4 | 4.84 | 197 |
| NMOS bias | 2.2 | 2.0 | nmos pull-up, L 5.0 um | ss 85 C | 4.166 | 39.9 | 0.818 | 18171.3 | 5.09 | 163 |
| NMOS bias | 2.2 | 2.0 | nmos pull-up, L 5.0 um | ss 0 C | 4.166 | 46.7 | 0.806 | 197091.0 | 5.17 | 195 |
| NMOS bias | 2.2 | 2.0 | nmos pull-up, L 5.0 um | ff 0 C | 3.441 | 60.1 | 0.776 | 4905.7 | 4.44 | 206 |
| NMOS bias | 2.2 | 2.0 | nmos pull-up, L 5.0 um | ff 85 C | 3.442 | 51.1 | 1.048 | 517.7 | 3.29 | 117 |
| NMOS bias | 2.2 | 3.0 | nmos pull-up, L 5.0 um | tt 27 C | 3.805 | 79.0 | 1.027 | 28389.9 | 3.71 | 214 |
| NMOS bias | 2.2 | 3.0 | nmos pull-up, L 5.0 um | ss 85 C | 4.168 | 61.6 | 1.072 | 27023.8 | 3.89 | 178 |
| NMOS bias | 2.2 | 3.0 | nmos pull-up, L 5.0 um | ss 0 C | 4.167 | 72.4 | 1.060 | 231780.0 | 3.93 | 212 |
| NMOS bias | 2.2 | 3.0 | nmos pull-up, L 5.0 um | ff 0 C | 3.442 | 92.2 | 0.999 | 7398.0 | 3.45 | 225 |
| NMOS bias | 2.2 | 3.0 | nmos pull-up, L 5.0 um | ff 85 C | 3.443 | 78.3 | 1.231 | 711.8 | 2.80 | 141 |
| MOS bias | 1.7 | 1.4 | pmos pull-up, L 5.0 um | tt 27 C | 2.302 | 57.7 | 1.135 | 45.5 | 2.03 | 59 |
| MOS bias | 1.7 | 1.4 | pmos pull-up, L 5.0 um | ss 85 C | 2.519 | 44.9 | 1.178 | 56.2 | 2.14 | 51 |
| MOS bias | 1.7 | 1.4 | pmos pull-up, L 5.0 um | ss 0 C | 2.518 | 52.4 | 1.179 | 41.6 | 2.14 | 60 |
| MOS bias | 1.7 | 1.4 | pmos pull-up, L 5.0 um | ff 0 C | 2.086 | 68.0 | 1.087 | 42.7 | 1.92 | 62 |
| MOS bias | 1.7 | 1.4 | pmos pull-up, L 5.0 um | ff 85 C | 2.086 | 57.8 | 1.086 | 55.9 | 1.92 | 53 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 1.5 um | tt 27 C | 2.302 | 57.7 | 0.685 | 10.5 | 3.36 | 136 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 1.5 um | ss 85 C | 2.519 | 44.9 | 0.709 | 13.7 | 3.55 | 115 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 1.5 um | ss 0 C | 2.518 | 52.4 | 0.705 | 10.6 | 3.57 | 135 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 1.5 um | ff 0 C | 2.086 | 68.0 | 0.662 | 8.6 | 3.15 | 146 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 1.5 um | ff 85 C | 2.086 | 57.8 | 0.664 | 11.6 | 3.14 | 124 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 3.0 um | tt 27 C | 2.302 | 57.7 | 0.804 | 18.0 | 2.86 | 108 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 3.0 um | ss 85 C | 2.519 | 44.9 | 0.830 | 19.8 | 3.03 | 91 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 3.0 um | ss 0 C | 2.518 | 52.4 | 0.827 | 17.8 | 3.05 | 107 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 3.0 um | ff 0 C | 2.086 | 68.0 | 0.776 | 16.6 | 2.69 | 115 |
| Thick-oxide bias | 1.7 | 1.4 | thick-oxide pmos pull-up, L 3.0 um | ff 85 C | 2.086 | 57.8 | 0.778 | 19.3 | 2.68 | 97 |
