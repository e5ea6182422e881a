# naplo_tank extracted: mismatch samples of the pump bench stalled at the first time step

The first CI run on the drawn tank (commit 34320d2) failed the static_phase_error_mismatch row: 13 of the pump bench's 20 mismatch samples at tt stopped at 0.1 ps with "Timestep too small", first on the band bit sources and, once the bits were driven through 200 ohm, on the current probe between the pump and vctrl. The nominal runs at every corner and the schematic tank's samples ran. Which samples failed changed with small edits of the netlist, so it was no single sample's device.

The merged extraction wrote the varactors as Magic does, with pre_layout=0 and the areas of the lumped vss diffusion or none. Runs of one failing sample's deck outside signoff isolated it. Taking the wiring capacitors, the floating-net ties or the bank's switches back to their schematic form left the stall in place, and giving the varactors explicit areas moved it to other samples. Writing only the four varactors as the schematic writes them (w, l, ng and rfmode=1, the kit's pre-layout form) ran the sample through. With rfmode=1, pre_layout=0 takes 100 nm off the lv model's charge length correction (sg13g2_moslv_parm.lib, dlq), which leaves it negative.

`layout/merge_fingers.py` now writes a device whose drain, source and bulk are one net in that form, and the extraction still gives its wiring. The lv varactor then simulates larger than with pre_layout=0, and the low slices' coupling ratio fell to 5.94 at ff_cold (tank bench). The low coupling capacitors were grown from 22.6 to 23.3 um square in the schematic and the layout, which gives 7.38, 8.65 and 6.29 at tt, ss_hot and ff_cold, with the high slices at 7.65, 9.32 and 6.33 (`signoff run signoff/naplo_tank.toml`, extracted). All 20 samples of the pump bench at tt then ran (`signoff sim signoff/naplo.toml pump --corner tt --samples 20`).
