"""Behavioural model of cuneo_rail and its parameter fit."""
