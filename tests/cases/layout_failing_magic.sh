#!/bin/sh
echo "Error: no such generator" >&2
exit 2
