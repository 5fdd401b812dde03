* moat-watch threshold deck: {{ model }} at {{ temp }} C, |Vth| where |Id| = {{ current }} A at |Vds| = {{ vds }} V
* card {{ card }} sha256 {{ card_sha }}
* osdi {{ osdi }} sha256 {{ osdi_sha }}
* {{ ngspice }}
.include {{ card }}
.temp {{ temp }}

* One fin at the cells' drawn length; source and bulk at the stress supply
Vs s 0 {{ vdd }}
Vd d 0 {{ drain }}
Vg g 0 {{ vdd }}
Nm1 d g s s {{ model }} l={{ length_nm }}n nfin=1

.dc Vg {{ vdd }} 0 -0.0005
.measure dc vg find v(g) when i(Vd)={{ current }}
.end
