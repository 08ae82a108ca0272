"""homram verification package"""
