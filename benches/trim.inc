* ================================================================================================
* trim.inc   TRIM0 to TRIM4 held at the default code, 18
* ================================================================================================

* Each bit is driven through the 10 kohm that the benches give PD, from the supply source when high.
RTR0    0      TRIM0 10k
RTR1    VSRC   TRIM1 10k
RTR2    0      TRIM2 10k
RTR3    0      TRIM3 10k
RTR4    VSRC   TRIM4 10k
