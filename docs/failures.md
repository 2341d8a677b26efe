# Design failures

No design failure of the LNA or gain stage reached the committed schematics; notes from the block designs that are still under way will be added here with their cause and fix.
