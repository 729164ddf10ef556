# ota_gm4: Gm2/Gm4 off at equal geometry

## 1. Failure

With ota_gm4 built as the ota_gm2 cell (same devices and unit counts) at a fifth of the current, Gm2/Gm4 was 4.30 instead of 5 at tt (schematic, DC operating point and AC of both cells at 80 nA), so Q would have been about 4.3.

## 2. Cause

The ota_gm2 pair (W = 4 um, L = 8 um, 100 nA per side) runs near moderate inversion. At a fifth of the current the same devices sit deeper in weak inversion, where Gm/I is higher, so Gm does not scale with the current.

## 3. Fix

Fixed. In ota_gm4 each input and degeneration device is five ota_gm2 devices in series, so it runs at the ota_gm2 current density at a fifth of the current. Gm2/Gm4 is then 5.13 at tt, 5.13 at ss_cold and 5.15 at ff_hot (schematic). A 5% offset from 5 remains and is steady across corners. It sets Q near 5 together with the parasitic conductance.
