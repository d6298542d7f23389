"""Tavbuf sizing and measurement"""
