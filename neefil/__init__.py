"""Neefil measurement package"""
