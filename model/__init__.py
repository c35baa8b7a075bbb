"""Epicycle-Tx reference models."""
