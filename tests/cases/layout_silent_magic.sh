#!/bin/sh
# Stands in for Magic: exits cleanly and writes nothing.
exit 0
