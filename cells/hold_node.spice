.subckt hold_node VSS bn1 bn2
* HOLD NODE BN2: CHOLD AND THE TUNNELLING ELEMENT MC
* Only Mc's gate, hv gates and Chold's bottom plates touch bn2. The plates are turned over (top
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

* WIRING
XCW_bn2 bn2 VSS cparasitic c=20f
XCW_bn1 bn1 VSS cparasitic c=15f ; Mc is 500 um long
.ends hold_node
