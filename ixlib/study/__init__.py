"""Radiation and energy study of the voters beside the kit (`make study`)."""
