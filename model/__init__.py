"""Cascade model of the receive channel, its bench and its records."""
