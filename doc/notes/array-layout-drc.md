# First DRC run of the drawn array

The first Magic DRC run of the column and grid cells found five kinds of
error. Each was fixed in the layout script, and no rule or deck was changed.

| Error | Cause | Fix |
|---|---|---|
| metal2 spacing (met2.2), 452 in a column | a 0.2 µm track joining via pads of 0.32 and 0.38 µm left notches under 0.14 µm | tracks drawn 0.38 µm wide, as wide as every pad |
| diffusion spacing (diff/tap.3) | the first device of a logic row was 0.19 µm from the row's tap | 0.31 µm between every tap and device |
| latch-up reach (LU.2, LU.3) | a tap only at the start of each 39 µm logic row | a tap every 10 µm of row |
| tap enclosure of its contact (licon.7) | the grid's tap strip was 0.4 µm tall | 0.42 µm, with 0.15 µm at its ends |
| metal3 over via2 (met3.4) | the grid's via2 had its metal3 in the top cell only, which Magic checks per cell | the NS buses are drawn in the grid cell |
