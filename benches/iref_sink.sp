* Ideal iref sink of the accuracy benches

* iref_dc sets the full scale: 62.75 uA for 2 mA, 15.7 uA for 0.5 mA
.param iref_dc=62.75u
iref iref agnd {iref_dc}
rref iref agnd 100meg
cref iref agnd 1p
* The ideal sink also balances at several kV below ground with the replica off. The nodeset steers the
* operating point to the real branch.
.nodeset v(iref)=0.45
