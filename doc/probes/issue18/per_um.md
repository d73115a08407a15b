Written by `.venv/bin/python doc/probes/issue18/per_um.py` (aF/um and ohm/um).

| cross-section (victim first, centres in um) | pair | field printed | field drawn | OpenRCX rule | Magic nominal rule | ss factor | ff factor |
|---|---|---|---|---|---|---|---|
| victim Metal2 w0.2 at +0; left Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over substrate (buf8_m2_1mm 0-1000) | ground victim | 17.6 | 17.5 | - | 73.2 | 1.0923 | 0.9065 |
|  (buf8_m2_1mm 0-1000) | victim-left at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
|  (buf8_m2_1mm 0-1000) | victim-right at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
| held Metal2 w0.2 at +0; left Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over substrate (held_low_m2 0-500) | ground held | 17.6 | 17.5 | - | 73.2 | 1.0923 | 0.9065 |
|  (held_low_m2 0-500) | held-left at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
|  (held_low_m2 0-500) | held-right at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
| pad_in Metal2 w0.2 at +0; left Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over substrate (iopadin_m2_2mm 0-2000) | ground pad_in | 17.6 | 17.5 | - | 73.2 | 1.0923 | 0.9065 |
|  (iopadin_m2_2mm 0-2000) | pad_in-left at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
|  (iopadin_m2_2mm 0-2000) | pad_in-right at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
| victim Metal2 w0.2 at +0; beside Metal2 w0.2 at -0.62; upper Metal3 w0.2 at +0.62; over substrate (metal3_beside_m2 0-500) | ground victim | 29.8 | 29.9 | - | 73.2 | 1.0923 | 0.9065 |
|  (metal3_beside_m2 0-500) | victim-beside at 0.42 | 69.4 | 72.1 | 0.0 | 105.9 | 1.0994 | 0.8992 |
|  (metal3_beside_m2 0-500) | victim-upper at 0.42 | 34.1 | 34.8 | - | - | 1.1000 | 0.9000 |
| victim Metal2 w0.2 at +0; left Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over Metal1 (over_metal1_m2 0-500) | ground victim | 38.9 | 39.0 | - | 112.5 | 1.0999 | 0.9001 |
|  (over_metal1_m2 0-500) | victim-left at 0.21 | 108.0 | 115.9 | 117.1 | 231.5 | 1.0994 | 0.8992 |
|  (over_metal1_m2 0-500) | victim-right at 0.21 | 108.0 | 115.9 | 117.1 | 231.5 | 1.0994 | 0.8992 |
| victim Metal2 w0.2 at +0; near Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over substrate (three_aggressors_m2 0-400) | ground victim | 17.6 | 17.5 | - | 73.2 | 1.0923 | 0.9065 |
|  (three_aggressors_m2 0-400) | victim-near at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
|  (three_aggressors_m2 0-400) | victim-right at 0.21 | 115.5 | 123.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |
| victim Metal2 w0.2 at +0; far Metal2 w0.2 at -0.82; near Metal2 w0.2 at -0.41; right Metal2 w0.2 at +0.41; over substrate (three_aggressors_m2 400-600) | ground victim | 15.3 | 15.3 | - | 73.2 | 1.0923 | 0.9065 |
|  (three_aggressors_m2 400-600) | victim-far at 0.62 | 9.6 | 9.6 | 0.0 | 69.8 | 1.0994 | 0.8992 |
|  (three_aggressors_m2 400-600) | victim-near at 0.21 | 109.4 | 117.2 | 117.6 | 231.5 | 1.0994 | 0.8992 |
|  (three_aggressors_m2 400-600) | victim-right at 0.21 | 115.1 | 123.1 | 117.6 | 231.5 | 1.0994 | 0.8992 |
| victim Metal2 w0.2 at +0; far Metal2 w0.2 at -0.82; right Metal2 w0.2 at +0.41; over substrate (three_aggressors_m2 600-1000) | ground victim | 21.8 | 21.7 | - | 73.2 | 1.0923 | 0.9065 |
|  (three_aggressors_m2 600-1000) | victim-far at 0.62 | 48.8 | 50.3 | 0.0 | 69.8 | 1.0994 | 0.8992 |
|  (three_aggressors_m2 600-1000) | victim-right at 0.21 | 119.4 | 127.5 | 117.6 | 231.5 | 1.0994 | 0.8992 |

| case (drawn widths and edge spacings in um) | figure | field printed | field drawn | design review's solution |
|---|---|---|---|---|
| Metal2 0.2 between two at 0.21 | right-victim | 115.5 | 123.5 | 123.6 drawn, 115.6 printed |
| Metal2 0.2 between two at 0.42 | right-victim | 68.9 | 71.6 | 71.6 drawn, 69.0 printed |
| Metal2 0.2 between two at 1.0 | right-victim | 35.9 | 36.8 | 36.8 drawn, 36.0 printed |
| Metal2 0.2 with a Metal3 0.2 at 0.42 | aggressor-victim | 42.1 | 43.1 | 43.2 drawn |
| Metal2 0.2 with a Metal2 0.2 at 0.42 | aggressor-victim | 75.2 | 78.0 | 78.1 drawn |
| Metal2 0.2, a neighbour at 0.21 and a second at 0.62 | far-victim | 14.1 | 14.2 | 14.2 drawn |
| Metal2 0.2 with one at 0.62 alone | far-victim | 56.3 | 57.9 | 58.0 drawn |
| lone Metal2 0.2 over substrate | victim | 70.7 | 71.3 | 71.2 drawn |
| lone Metal2 0.2 over a Metal1 plane | victim | 114.4 | 115.9 | 116.0 drawn |
| lone Metal1 0.16 over substrate | victim | 78.4 | 79.8 | 79.7 drawn |
| lone Metal1 0.16 over a GatPoly plane | victim | 104.3 | 106.8 | 107.0 drawn |

| layer | drawn width um | ohm/um tt | ss/tt | ff/tt |
|---|---|---|---|---|
| Metal2 | 0.2 | 0.4752 | 1.5828 | 0.6396 |
| Metal2 | 0.5 | 0.1806 | 1.5828 | 0.6396 |
| Metal3 | 0.2 | 0.4752 | 1.5828 | 0.6396 |
| TopMetal2 | 2 | 0.0059 | 1.8226 | 0.5122 |
