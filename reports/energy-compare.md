# Energy balance against output-rail mismatch: WDDL and ADLBL

Made by `make all` from build/wddl-energy.json (WDDL, extracted netlist abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, netlist abrail_adlbl_buf_1.pex.spice: the hand-written schematic, its slice is not drawn yet, so this ADLBL column has no wiring parasitics). One output rail carries 2 fF, the other the heavy load; energies in fJ per cycle; NED = (Emax-Emin)/Emax, NSD = sigma/mean over all cycles. The spread is compared, never used as a pass mark. Details: wddl-energy.md, adlbl-energy.md.

## typ

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0004 | 0.0008 | 0.0001 | 0.0002 | 0.0002 | 0.0016 | -0.00 | -0.337 |
| ZF | 4 | 0.1351 | 0.0018 | 0.0712 | 0.0006 | 0.0517 | 0.0018 | -2.97 | -0.505 |
| ZF | 8 | 0.3164 | 0.0033 | 0.1821 | 0.0013 | 0.1394 | 0.0024 | -8.84 | -0.684 |
| ZF | 14 | 0.4777 | 0.0045 | 0.2996 | 0.0020 | 0.2431 | 0.0029 | -17.54 | -0.897 |
| ZF | 20 | 0.5767 | 0.0049 | 0.3826 | 0.0021 | 0.3243 | 0.0029 | -26.21 | -0.977 |
| ZF | 26 | 0.6439 | 0.0048 | 0.4447 | 0.0021 | 0.3896 | 0.0030 | -34.88 | -0.989 |
| ZT | 4 | 0.1353 | 0.0016 | 0.0725 | 0.0005 | 0.0516 | 0.0011 | +2.97 | -0.175 |
| ZT | 8 | 0.3166 | 0.0030 | 0.1909 | 0.0013 | 0.1392 | 0.0007 | +8.84 | +0.056 |
| ZT | 14 | 0.4779 | 0.0042 | 0.3241 | 0.0018 | 0.2430 | 0.0011 | +17.54 | +0.197 |
| ZT | 20 | 0.5769 | 0.0047 | 0.4235 | 0.0020 | 0.3242 | 0.0014 | +26.21 | +0.314 |
| ZT | 26 | 0.6440 | 0.0045 | 0.5008 | 0.0020 | 0.3896 | 0.0016 | +34.87 | +0.382 |

## slow

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0000 | 0.0006 | 0.0000 | 0.0002 | 0.0000 | 0.0016 | +0.00 | -0.190 |
| ZF | 4 | 0.1372 | 0.0018 | 0.0724 | 0.0006 | 0.0522 | 0.0023 | -2.41 | -0.372 |
| ZF | 8 | 0.3201 | 0.0032 | 0.1847 | 0.0013 | 0.1405 | 0.0024 | -7.15 | -0.448 |
| ZF | 14 | 0.4821 | 0.0044 | 0.3031 | 0.0019 | 0.2450 | 0.0026 | -14.18 | -0.559 |
| ZF | 20 | 0.5811 | 0.0050 | 0.3865 | 0.0021 | 0.3265 | 0.0027 | -21.19 | -0.545 |
| ZF | 26 | 0.6480 | 0.0050 | 0.4487 | 0.0022 | 0.3921 | 0.0026 | -28.20 | -0.609 |
| ZT | 4 | 0.1372 | 0.0015 | 0.0737 | 0.0005 | 0.0522 | 0.0016 | +2.41 | -0.197 |
| ZT | 8 | 0.3201 | 0.0029 | 0.1937 | 0.0012 | 0.1405 | 0.0011 | +7.15 | +0.007 |
| ZT | 14 | 0.4821 | 0.0041 | 0.3282 | 0.0018 | 0.2450 | 0.0012 | +14.18 | +0.133 |
| ZT | 20 | 0.5811 | 0.0046 | 0.4282 | 0.0021 | 0.3265 | 0.0013 | +21.19 | +0.181 |
| ZT | 26 | 0.6480 | 0.0047 | 0.5059 | 0.0021 | 0.3921 | 0.0010 | +28.20 | +0.157 |

![NED against mismatch](energy-compare.png)
