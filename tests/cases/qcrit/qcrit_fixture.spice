* -----------------------------------------------------------------------------
* qcrit_fixture.spice  10 fF node driving an ideal regenerative comparator
* -----------------------------------------------------------------------------
* N floats on its capacitor, so it keeps whatever the pulse leaves on it, and
* Q goes to the other rail once N has crossed VDD/2. The critical charge is
* therefore C x VDD / 2. CLK only gives the bench a phase pin.
.subckt qcrit_fixture CLK Q VDD VSS
Cnode n VSS 10f
Bcompare Q VSS V=v(VDD,VSS)*(1+tanh(2000*(v(n,VSS)-v(VDD,VSS)/2)))/2
Rclock CLK VSS 1meg
.ends qcrit_fixture
