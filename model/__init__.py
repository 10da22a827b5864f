"""Gopril phase-domain model."""
