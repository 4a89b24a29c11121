* ================================================================================================
* enables.inc   EN0 to EN3 held high, driven as PD is
* ================================================================================================

* Each enable follows the supply source through the 10 kohm that the benches give PD.
REN0    VSRC   EN0   10k
REN1    VSRC   EN1   10k
REN2    VSRC   EN2   10k
REN3    VSRC   EN3   10k
