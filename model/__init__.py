"""Behavioural model of the LNA: stage cubics, their cascade and a two-tone reading."""
