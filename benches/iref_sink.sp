* Ideal iref sink of the accuracy benches

iref iref agnd 62.75u
rref iref agnd 100meg
cref iref agnd 1p
* The ideal sink also balances at several kV below ground with the replica off. The nodeset steers the
* operating point to the real branch.
.nodeset v(iref)=0.45
