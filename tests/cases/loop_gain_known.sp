loop of known gain, broken between a driver's output fga and a capacitive load fgs
* T(f) = gm Rout / (1 + j 2 pi f Rout (Cout + Cload)) / (1 + j f / 100 Hz), tests/test_loop_gain.py

* DRIVER: 1 uS into 10 MOhm and 1 pF
gdrv 0 fga ret 0 1u
rdrv fga 0 10meg
cdrv fga 0 1p

* LOAD AT THE BREAK
cload fgs 0 2p

* RETURN: inverting, one pole at 100 Hz
einv rb 0 0 fgs 1
rpole rb ret 1meg
cpole ret 0 1.5915494309e-9
