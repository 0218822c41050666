# doubler_core layout: the first cut misses the image ratio when extracted

The first drawn core (single-finger 2 um / 0.13 um switches, 146 fF gate caps, 0.5 kohm damping) gave an image ratio of -26.7, -25.1, -27.0 and -23.5 dB at typical, slow, fast and cold on the extracted layout, with a gain error of 9 to 14 %, against the -32 dB limit. The run was `signoff run signoff/doubler_core.toml` with the core bench, on the extracted layout. The same bench with `--schematic` gave -30.4 dB at typical, so the schematic missed the limit too.

The drawn gate and signal nets carried about 27 and 34 fF of wiring each, against the 5 fF that the schematic had estimated. That load moved the gate and signal swings, and with them the balance between the switches' sin and cos gain. A copy of the schematic with the drawn loads added as cparasitic reproduced most of the move (-26.3 dB at typical), so the loading and not an I/Q asymmetry of the layout was the cause.

The core was redrawn at the sizes of the reworked operating point (three-finger switches of 6 and 5.7 um at 0.25 um, 13.5 um gate caps, 41 ohm damping). The gate and signal caps and the switch gates are now several times larger, so the wiring moves the swings much less. The extracted core gives -44.5, -43.0, -41.8 and -46.5 dB at typical, slow, fast and cold with the real buffer26 load (see the doubler_core layout note, section 5).
