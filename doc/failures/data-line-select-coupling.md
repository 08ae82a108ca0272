# Data lines: DL coupled to SELB3 and DLB did not

In every slice DL ran on met1 one track below SELB3, with a ground track between DL and DLB and another below DLB. The extraction (`signoff extract signoff/array.toml array`) gave 1.81 fF from SELB3 to DL and 0.21 fF to DLB. SELB3 falls at every column 3 access and pulls DL down with it, so a 1 read from column 3 lost 60 to 125 mV of split.

A grounded track now runs between SELB3 and DL, and the ground, DL, ground, DLB, ground tracks keep their 0.8 um pitch, so that each data line runs between two grounds. The extraction now gives 0.21 fF from SELB3 to each of DL and DLB, 9.4 fF from DL to ground against 9.2 fF from DLB, 0.77 fF between the two lines, and 14.5 fF of wire on DL against 14.2 fF on DLB.
