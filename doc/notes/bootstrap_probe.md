# A loop probe placed on the wrong side of the Miller network

**Seen.** pm_boot printed 402 deg, with the loop phase rising instead of falling.

**Cause.** The bootstrap's Miller network (RZ and CC) was first tied to the OTA output side of the
probe. The loop through CC from the OTA output back to its own input then bypassed the break, so
the double injection measured only part of the loop.

**Fix.** The network belongs to the pass-device stage, so it hangs on PASS_GATE, the load side of
the probe. pm_boot then read 84 deg at tt (schematic, signoff sim pm_boot).
