# gmc_bias: vbn copies in another model bin

## 1. Failure

After the ota_gm2 tails and the gmc_bias diode became stacks of W=21.3 to 49.6, L=20 devices for matching, the
tuned bench on the extracted core gave Q of 4.79 at ss_cold, 4.24 at tt and 3.75 at ff_hot (4.89 to 5.02
before), and an untrimmed f0 error of -2.46%, +0.91% and +4.29% (`signoff sim signoff/buntune.toml tuned`).

## 2. Cause

The other copies of vbn (gm4's bias line, the load line, the cascode line, gm1's tails and the ngl pair's
tails) were still W=2 L=8 units. The kit's nfet_01v8 models are binned at W = 7 um and at L = 8 and 20 um, so
a W=2 L=8 unit and a W>=7 L=20 stack use different model cards, and their current ratio changes with process
and temperature. Gm4 against Gm2 (Q), Gm1 against Gm4 (gain) and the ngl pair against gm4's copy (replica
amplitude) moved with the corner.

## 3. Fix

Every nfet that copies vbn is now a stack of W=7.3 L=20 devices, the geometry of the ota_gm2 tails: two in
series for one unit, four for half a unit (ngl pair), and four stacks of two W=83.95 devices for gm1's 46
units. A two-stack of W=7.3 carries the 23 nA of a former unit at tt. With this change and the new cmfb cells,
the tuned bench gave Q of 4.42, 4.26 and 4.17 and f0 errors of +1.94%, +1.18% and +0.49% (ss_cold, tt,
ff_hot, extracted core).
