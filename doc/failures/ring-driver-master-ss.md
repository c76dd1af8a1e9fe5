# Driver master too slow at ss_cold

## What failed

In a single-cell transient at ss_cold (one esk_drv with a 100 fF load on S and a 1 GHz clock), DMB and DM stayed near mid-rail for several nanoseconds and S missed its edge.

## Cause

MDMN had been widened to 3 um to speed up the S fall. Its gate DMB was charged by the NOR through TG3, with two 0.6 um PMOS in series and a 0.3 um gate. At ss_cold that path could not pass the switching point against the DMB keeper within the half period in which the master is open.

## Fix

The NOR now has 0.5 um NMOS and 1.2 um PMOS, and TG3 is 0.6 um wide.

## Run that showed it

A single-cell tuning transient at ss_cold, which is not kept in the project. The ring testbench at ss_cold covers the same path.
