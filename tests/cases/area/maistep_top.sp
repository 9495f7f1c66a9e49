* Area test top
.subckt maistep_top vdd vss a b

* two leaves
X1 vdd vss a mid maistep_leaf
X2 vdd vss mid b maistep_leaf

* own device
Ntop mid a vss vss nmos_lvt nfin=1 l=100n $ five gates in series

* wire load
Cw_mid mid vss {cwire}
.ends maistep_top
