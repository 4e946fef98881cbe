# sampler: bias wire under the tank_n coupling

The first drawing took `vb` from the middle of the cell down the axis on Metal4 to the decoupling capacitor, under the tank_n coupling's bottom plate. The extracted `in_n` then carried 1.22 fF to `vb` and `tank_n` 0.43 fF, against 0.01 fF on `in_p` and none on `tank_p`, so the tank was loaded about 1.5 fF more on one side than on the other.

`vb` now leaves the middle of the cell sideways on Metal4 and runs down both sides at 7.2 um from the axis, clear of both couplings, into the decoupling capacitor's top plate from left and right. The decoupling capacitor was moved 2.2 um further down. `in_n` now carries 0.32 fF to `vb`, and the two tank sides extract within 0.06 fF of each other.
