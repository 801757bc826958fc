# peak_core layout failures

## Via and plate enclosures at the first DRC run

The first GDS drawn by layout/peak_core.py passed LVS but failed DRC in both decks, in a scratch run of `signoff run` with `--only drc,lvs`. The met1 stubs and the met2 tracks ended 75 nm past their vias, where via.5a and m2.5 need 85 nm on two adjacent sides. The via3 array of each capacitor plate came within 60 nm of the met4 edge (m4.3 needs 65 nm). The res_high_po segments were 50 um / 6 long, off the 5 nm grid, and the tap rings had licons too close at their corners and too near the tap ends (licon.2, licon.7). The stubs and tracks now end 170 and 200 nm past their vias, the via3 array keeps 300 nm inside the capm edge, each segment is rounded to 10 nm, and ring licons keep 200 nm from the ring ends. The same run then passed DRC and LVS.

## Well short of the pmos ring

Drawing each hold-node ring tight around its own devices put the top of the n-tap ring 110 nm from the nwell edge (diff/tap.10 needs 180 nm). The nwell now extends 900 nm past the tallest pmos device.

## Wiring on the charging gate slowed the peak loop

The first routing gave every net a track from the port column at the left end to its last terminal, on a 0.5 um pitch. The charging gate then carried 76 fF of wiring against the 3 fF that the schematic estimated, and peak_core alone (`signoff sim signoff/peak_core.toml core`, first core bench with a 0.35 V triangle) held 14 mV above its input peak at tt where the schematic held 5 mV. The tracks now run only between their own terminals on a 1 um pitch, each capacitor lies under the devices that it serves, and the devices on the charging gate and the hold node sit together in both rows. The charging gate carries 55 fF, most of it in the stubs beside its own devices, and held_peak on the extracted core was met at every corner with 20 samples.
