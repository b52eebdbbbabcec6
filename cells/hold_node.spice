.subckt hold_node VSS bn1 bn2
* HOLD NODE BN2: CHOLD AND THE TUNNELLING ELEMENTS MC (UP) AND MD (DOWN)
* Only the gates of Mc and Md, hv gates and Chold's bottom plates touch bn2. Mc and Md are the
* programming element: Mc tunnels strongly with bn1 above bn2, Md with bn2 above bn1, and both see
* no voltage in hold, where the guard holds bn1 at bn2. The plates are turned over (top
* plate on VSS): the kit puts 55 mOhm in series with the top plate, and on bn2 that resistance left
* the simulator about 1 fA of rounding noise per step, a drift of mV in a 240 s hold with no leak.
XCH0 VSS bn2 cap_cmim w=70u l=70u ; ten plates: 64 pF at bn2 with the gates (fast_hot), set with Mc by the drift at ff 70 C against the first programming at ss 0 C (docs/notes/hold.md)
XCH1 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH2 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH3 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH4 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH5 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH6 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH7 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH8 VSS bn2 cap_cmim w=70u l=70u ; plate
XCH9 VSS bn2 cap_cmim w=70u l=70u ; plate
XMC bn1 bn2 bn1 bn1 sg13_lv_pmos w=0.15u l=500u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; well, source and drain on bn1. Minimum width: the leak near zero volts follows the gate edge (0.5 fA/mV at ff 70 C for 0.15 um), the programming current the area (3e-11 A at 0.5 V, ss 0 C)
XMD bn1 bn2 bn1 VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; down element: gate on bn2, source and drain on bn1, body VSS. A refresh must lower bn2 by up to 7 mV, where bn1 cannot go below 0 V and Mc tunnels 90 fA at most. 0.3/1.5: 1.37 pA at bn2 0.26 V, bn1 0 (ff 27 C) for 0.17 fA/mV of hold leak at ff 70 C (Mc 1.1), the best drive for a hold leak that keeps the droop under 1.9 mV (tables/tunnel_down.csv)

* WIRING
XCW_bn2 bn2 VSS cparasitic c=20f
XCW_bn1 bn1 VSS cparasitic c=15f ; Mc is 500 um long
.ends hold_node
