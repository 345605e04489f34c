# almond-drive

almond-drive is a test amplifier
of two lines.

## Blocks
