"""odpad_ivwatch"""
