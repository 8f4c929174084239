"""Mekora measurement scripts: they read what the benches write and print figures as `name = number`."""
