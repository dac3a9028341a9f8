* pad_esd: DQ pad with the kit's 2 kV ESD diodes and pad metal estimate
.subckt pad_esd pad core vddq vss

* ESD clamps
X1 vddq pad vss diodevdd_2kv ; kit 2 kV diode from pad to vddq, about 28 fF at 1 V
X2 vddq pad vss diodevss_2kv ; kit 2 kV diode from vss to pad, about 25 fF at 1 V

* The kit's bondpad model is empty, so the pad and bump metal is a plain estimate
* sized to bring the pad to 200 fF with the diodes and the strap.
CPAD pad vss 139f ; pad metal estimate, completes 200 fF at the pad

* pad to core strap
RSTRAP pad core 2 ; wire estimate, 60 um of 4 um wide top metal
CSTRAP core vss 8f ; wire estimate, 60 um strap to the sampler input

.ends pad_esd
