# Skew floor of 0.72 ps with the tone used from 3 ns after its start

## What failed

The nominal trim run (no mismatch, tt) gave a skew of 0.72 ps RMS and 1.43 ps at most, against
a numerical floor that must stay below 0.2 ps. The tone's fit used every sample from 3 ns after
the tone and the trimmed codes started.

## Cause

A channel's held value depends on its previous sample. The first tone sample of a channel whose
previous sample was taken on the DC input lay 0.5 to 3.9 mV off the sine that the channel's later
samples fit, while a sample that follows a tone sample lay within 0.05 mV. Channels 0, 1, 2, 6 and
7 took their first tone sample within the fit, and their phases moved by up to 1.4 ps.

## Fix

The fit starts one turn and a track phase (10 ns) after the tone, so that every channel has taken
one tone sample before its first used one. Refitted from that same record, the skew was 0.07 ps
RMS. The neighbour read, which follows a step of one code, still starts 3 ns after the write.

## Run that covers it

`signoff sim signoff/eskewsampler.toml trim --corner tt --samples 0`, the nominal trim run, which
prints the skew floor.
