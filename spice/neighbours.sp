* Neighbour DQ loads of the VDDQ network (testbench parts, not slice blocks)

* Every source below plays the same PRBS7 (x^7 + x^6 + 1 from seed 0x7F, the project's PRBS7) over
* three periods. Bit n of a neighbour sits at start + (n - offset)*ui, so instances with different
* offsets (0 to 126) play different phases of the sequence. The pattern holds its last level after
* 254 UI past start for any offset.

* WRITE NEIGHBOUR
* Six tx_slice at the pull-up and pull-down codes drive a lossless line into 60 ohm to the DRAM
* supply. Gate sources switch the side turning off one edge before the bit boundary and the side
* turning on one edge after it, as the predriver does.
.subckt neighbour_dq termination vddq vssq offset=0 start=0 ui=625p edge=40p pu_code=31 pd_code=31 delay=600p

* GATE SOURCES
Vpull_up vddq pu_source
+ pwl({(-1-offset)*ui+start} {0} {(6-offset)*ui+start} {0} {(6-offset)*ui+start+1*edge} {vddq} 
+ {(7-offset)*ui+start-1*edge} {vddq} {(7-offset)*ui+start} {0} {(12-offset)*ui+start} {0} 
+ {(12-offset)*ui+start+1*edge} {vddq} {(14-offset)*ui+start-1*edge} {vddq} {(14-offset)*ui+start} {0} 
+ {(18-offset)*ui+start} {0} {(18-offset)*ui+start+1*edge} {vddq} {(19-offset)*ui+start-1*edge} {vddq} 
+ {(19-offset)*ui+start} {0} {(20-offset)*ui+start} {0} {(20-offset)*ui+start+1*edge} {vddq} 
+ {(21-offset)*ui+start-1*edge} {vddq} {(21-offset)*ui+start} {0} {(24-offset)*ui+start} {0} 
+ {(24-offset)*ui+start+1*edge} {vddq} {(28-offset)*ui+start-1*edge} {vddq} {(28-offset)*ui+start} {0} 
+ {(30-offset)*ui+start} {0} {(30-offset)*ui+start+1*edge} {vddq} {(31-offset)*ui+start-1*edge} {vddq} 
+ {(31-offset)*ui+start} {0} {(34-offset)*ui+start} {0} {(34-offset)*ui+start+1*edge} {vddq} 
+ {(35-offset)*ui+start-1*edge} {vddq} {(35-offset)*ui+start} {0} {(36-offset)*ui+start} {0} 
+ {(36-offset)*ui+start+1*edge} {vddq} {(38-offset)*ui+start-1*edge} {vddq} {(38-offset)*ui+start} {0} 
+ {(40-offset)*ui+start} {0} {(40-offset)*ui+start+1*edge} {vddq} {(43-offset)*ui+start-1*edge} {vddq} 
+ {(43-offset)*ui+start} {0} {(44-offset)*ui+start} {0} {(44-offset)*ui+start+1*edge} {vddq} 
+ {(45-offset)*ui+start-1*edge} {vddq} {(45-offset)*ui+start} {0} {(46-offset)*ui+start} {0} 
+ {(46-offset)*ui+start+1*edge} {vddq} {(47-offset)*ui+start-1*edge} {vddq} {(47-offset)*ui+start} {0} 
+ {(49-offset)*ui+start} {0} {(49-offset)*ui+start+1*edge} {vddq} {(54-offset)*ui+start-1*edge} {vddq} 
+ {(54-offset)*ui+start} {0} {(55-offset)*ui+start} {0} {(55-offset)*ui+start+1*edge} {vddq} 
+ {(56-offset)*ui+start-1*edge} {vddq} {(56-offset)*ui+start} {0} {(60-offset)*ui+start} {0} 
+ {(60-offset)*ui+start+1*edge} {vddq} {(63-offset)*ui+start-1*edge} {vddq} {(63-offset)*ui+start} {0} 
+ {(66-offset)*ui+start} {0} {(66-offset)*ui+start+1*edge} {vddq} {(67-offset)*ui+start-1*edge} {vddq} 
+ {(67-offset)*ui+start} {0} {(69-offset)*ui+start} {0} {(69-offset)*ui+start+1*edge} {vddq} 
+ {(70-offset)*ui+start-1*edge} {vddq} {(70-offset)*ui+start} {0} {(72-offset)*ui+start} {0} 
+ {(72-offset)*ui+start+1*edge} {vddq} {(74-offset)*ui+start-1*edge} {vddq} {(74-offset)*ui+start} {0} 
+ {(75-offset)*ui+start} {0} {(75-offset)*ui+start+1*edge} {vddq} {(77-offset)*ui+start-1*edge} {vddq} 
+ {(77-offset)*ui+start} {0} {(78-offset)*ui+start} {0} {(78-offset)*ui+start+1*edge} {vddq} 
+ {(79-offset)*ui+start-1*edge} {vddq} {(79-offset)*ui+start} {0} {(80-offset)*ui+start} {0} 
+ {(80-offset)*ui+start+1*edge} {vddq} {(82-offset)*ui+start-1*edge} {vddq} {(82-offset)*ui+start} {0} 
+ {(83-offset)*ui+start} {0} {(83-offset)*ui+start+1*edge} {vddq} {(87-offset)*ui+start-1*edge} {vddq} 
+ {(87-offset)*ui+start} {0} {(88-offset)*ui+start} {0} {(88-offset)*ui+start+1*edge} {vddq} 
+ {(90-offset)*ui+start-1*edge} {vddq} {(90-offset)*ui+start} {0} {(93-offset)*ui+start} {0} 
+ {(93-offset)*ui+start+1*edge} {vddq} {(95-offset)*ui+start-1*edge} {vddq} {(95-offset)*ui+start} {0} 
+ {(96-offset)*ui+start} {0} {(96-offset)*ui+start+1*edge} {vddq} {(97-offset)*ui+start-1*edge} {vddq} 
+ {(97-offset)*ui+start} {0} {(99-offset)*ui+start} {0} {(99-offset)*ui+start+1*edge} {vddq} 
+ {(100-offset)*ui+start-1*edge} {vddq} {(100-offset)*ui+start} {0} {(101-offset)*ui+start} {0} 
+ {(101-offset)*ui+start+1*edge} {vddq} {(104-offset)*ui+start-1*edge} {vddq} {(104-offset)*ui+start} {0} 
+ {(105-offset)*ui+start} {0} {(105-offset)*ui+start+1*edge} {vddq} {(108-offset)*ui+start-1*edge} {vddq} 
+ {(108-offset)*ui+start} {0} {(110-offset)*ui+start} {0} {(110-offset)*ui+start+1*edge} {vddq} 
+ {(112-offset)*ui+start-1*edge} {vddq} {(112-offset)*ui+start} {0} {(114-offset)*ui+start} {0} 
+ {(114-offset)*ui+start+1*edge} {vddq} {(115-offset)*ui+start-1*edge} {vddq} {(115-offset)*ui+start} {0} 
+ {(116-offset)*ui+start} {0} {(116-offset)*ui+start+1*edge} {vddq} {(117-offset)*ui+start-1*edge} {vddq} 
+ {(117-offset)*ui+start} {0} {(118-offset)*ui+start} {0} {(118-offset)*ui+start+1*edge} {vddq} 
+ {(119-offset)*ui+start-1*edge} {vddq} {(119-offset)*ui+start} {0} {(120-offset)*ui+start} {0} 
+ {(120-offset)*ui+start+1*edge} {vddq} {(127-offset)*ui+start-1*edge} {vddq} {(127-offset)*ui+start} {0} 
+ {(133-offset)*ui+start} {0} {(133-offset)*ui+start+1*edge} {vddq} {(134-offset)*ui+start-1*edge} {vddq} 
+ {(134-offset)*ui+start} {0} {(139-offset)*ui+start} {0} {(139-offset)*ui+start+1*edge} {vddq} 
+ {(141-offset)*ui+start-1*edge} {vddq} {(141-offset)*ui+start} {0} {(145-offset)*ui+start} {0} 
+ {(145-offset)*ui+start+1*edge} {vddq} {(146-offset)*ui+start-1*edge} {vddq} {(146-offset)*ui+start} {0} 
+ {(147-offset)*ui+start} {0} {(147-offset)*ui+start+1*edge} {vddq} {(148-offset)*ui+start-1*edge} {vddq} 
+ {(148-offset)*ui+start} {0} {(151-offset)*ui+start} {0} {(151-offset)*ui+start+1*edge} {vddq} 
+ {(155-offset)*ui+start-1*edge} {vddq} {(155-offset)*ui+start} {0} {(157-offset)*ui+start} {0} 
+ {(157-offset)*ui+start+1*edge} {vddq} {(158-offset)*ui+start-1*edge} {vddq} {(158-offset)*ui+start} {0} 
+ {(161-offset)*ui+start} {0} {(161-offset)*ui+start+1*edge} {vddq} {(162-offset)*ui+start-1*edge} {vddq} 
+ {(162-offset)*ui+start} {0} {(163-offset)*ui+start} {0} {(163-offset)*ui+start+1*edge} {vddq} 
+ {(165-offset)*ui+start-1*edge} {vddq} {(165-offset)*ui+start} {0} {(167-offset)*ui+start} {0} 
+ {(167-offset)*ui+start+1*edge} {vddq} {(170-offset)*ui+start-1*edge} {vddq} {(170-offset)*ui+start} {0} 
+ {(171-offset)*ui+start} {0} {(171-offset)*ui+start+1*edge} {vddq} {(172-offset)*ui+start-1*edge} {vddq} 
+ {(172-offset)*ui+start} {0} {(173-offset)*ui+start} {0} {(173-offset)*ui+start+1*edge} {vddq} 
+ {(174-offset)*ui+start-1*edge} {vddq} {(174-offset)*ui+start} {0} {(176-offset)*ui+start} {0} 
+ {(176-offset)*ui+start+1*edge} {vddq} {(181-offset)*ui+start-1*edge} {vddq} {(181-offset)*ui+start} {0} 
+ {(182-offset)*ui+start} {0} {(182-offset)*ui+start+1*edge} {vddq} {(183-offset)*ui+start-1*edge} {vddq} 
+ {(183-offset)*ui+start} {0} {(187-offset)*ui+start} {0} {(187-offset)*ui+start+1*edge} {vddq} 
+ {(190-offset)*ui+start-1*edge} {vddq} {(190-offset)*ui+start} {0} {(193-offset)*ui+start} {0} 
+ {(193-offset)*ui+start+1*edge} {vddq} {(194-offset)*ui+start-1*edge} {vddq} {(194-offset)*ui+start} {0} 
+ {(196-offset)*ui+start} {0} {(196-offset)*ui+start+1*edge} {vddq} {(197-offset)*ui+start-1*edge} {vddq} 
+ {(197-offset)*ui+start} {0} {(199-offset)*ui+start} {0} {(199-offset)*ui+start+1*edge} {vddq} 
+ {(201-offset)*ui+start-1*edge} {vddq} {(201-offset)*ui+start} {0} {(202-offset)*ui+start} {0} 
+ {(202-offset)*ui+start+1*edge} {vddq} {(204-offset)*ui+start-1*edge} {vddq} {(204-offset)*ui+start} {0} 
+ {(205-offset)*ui+start} {0} {(205-offset)*ui+start+1*edge} {vddq} {(206-offset)*ui+start-1*edge} {vddq} 
+ {(206-offset)*ui+start} {0} {(207-offset)*ui+start} {0} {(207-offset)*ui+start+1*edge} {vddq} 
+ {(209-offset)*ui+start-1*edge} {vddq} {(209-offset)*ui+start} {0} {(210-offset)*ui+start} {0} 
+ {(210-offset)*ui+start+1*edge} {vddq} {(214-offset)*ui+start-1*edge} {vddq} {(214-offset)*ui+start} {0} 
+ {(215-offset)*ui+start} {0} {(215-offset)*ui+start+1*edge} {vddq} {(217-offset)*ui+start-1*edge} {vddq} 
+ {(217-offset)*ui+start} {0} {(220-offset)*ui+start} {0} {(220-offset)*ui+start+1*edge} {vddq} 
+ {(222-offset)*ui+start-1*edge} {vddq} {(222-offset)*ui+start} {0} {(223-offset)*ui+start} {0} 
+ {(223-offset)*ui+start+1*edge} {vddq} {(224-offset)*ui+start-1*edge} {vddq} {(224-offset)*ui+start} {0} 
+ {(226-offset)*ui+start} {0} {(226-offset)*ui+start+1*edge} {vddq} {(227-offset)*ui+start-1*edge} {vddq} 
+ {(227-offset)*ui+start} {0} {(228-offset)*ui+start} {0} {(228-offset)*ui+start+1*edge} {vddq} 
+ {(231-offset)*ui+start-1*edge} {vddq} {(231-offset)*ui+start} {0} {(232-offset)*ui+start} {0} 
+ {(232-offset)*ui+start+1*edge} {vddq} {(235-offset)*ui+start-1*edge} {vddq} {(235-offset)*ui+start} {0} 
+ {(237-offset)*ui+start} {0} {(237-offset)*ui+start+1*edge} {vddq} {(239-offset)*ui+start-1*edge} {vddq} 
+ {(239-offset)*ui+start} {0} {(241-offset)*ui+start} {0} {(241-offset)*ui+start+1*edge} {vddq} 
+ {(242-offset)*ui+start-1*edge} {vddq} {(242-offset)*ui+start} {0} {(243-offset)*ui+start} {0} 
+ {(243-offset)*ui+start+1*edge} {vddq} {(244-offset)*ui+start-1*edge} {vddq} {(244-offset)*ui+start} {0} 
+ {(245-offset)*ui+start} {0} {(245-offset)*ui+start+1*edge} {vddq} {(246-offset)*ui+start-1*edge} {vddq} 
+ {(246-offset)*ui+start} {0} {(247-offset)*ui+start} {0} {(247-offset)*ui+start+1*edge} {vddq} 
+ {(254-offset)*ui+start-1*edge} {vddq} {(254-offset)*ui+start} {0} {(260-offset)*ui+start} {0} 
+ {(260-offset)*ui+start+1*edge} {vddq} {(261-offset)*ui+start-1*edge} {vddq} {(261-offset)*ui+start} {0} 
+ {(266-offset)*ui+start} {0} {(266-offset)*ui+start+1*edge} {vddq} {(268-offset)*ui+start-1*edge} {vddq} 
+ {(268-offset)*ui+start} {0} {(272-offset)*ui+start} {0} {(272-offset)*ui+start+1*edge} {vddq} 
+ {(273-offset)*ui+start-1*edge} {vddq} {(273-offset)*ui+start} {0} {(274-offset)*ui+start} {0} 
+ {(274-offset)*ui+start+1*edge} {vddq} {(275-offset)*ui+start-1*edge} {vddq} {(275-offset)*ui+start} {0} 
+ {(278-offset)*ui+start} {0} {(278-offset)*ui+start+1*edge} {vddq} {(282-offset)*ui+start-1*edge} {vddq} 
+ {(282-offset)*ui+start} {0} {(284-offset)*ui+start} {0} {(284-offset)*ui+start+1*edge} {vddq} 
+ {(285-offset)*ui+start-1*edge} {vddq} {(285-offset)*ui+start} {0} {(288-offset)*ui+start} {0} 
+ {(288-offset)*ui+start+1*edge} {vddq} {(289-offset)*ui+start-1*edge} {vddq} {(289-offset)*ui+start} {0} 
+ {(290-offset)*ui+start} {0} {(290-offset)*ui+start+1*edge} {vddq} {(292-offset)*ui+start-1*edge} {vddq} 
+ {(292-offset)*ui+start} {0} {(294-offset)*ui+start} {0} {(294-offset)*ui+start+1*edge} {vddq} 
+ {(297-offset)*ui+start-1*edge} {vddq} {(297-offset)*ui+start} {0} {(298-offset)*ui+start} {0} 
+ {(298-offset)*ui+start+1*edge} {vddq} {(299-offset)*ui+start-1*edge} {vddq} {(299-offset)*ui+start} {0} 
+ {(300-offset)*ui+start} {0} {(300-offset)*ui+start+1*edge} {vddq} {(301-offset)*ui+start-1*edge} {vddq} 
+ {(301-offset)*ui+start} {0} {(303-offset)*ui+start} {0} {(303-offset)*ui+start+1*edge} {vddq} 
+ {(308-offset)*ui+start-1*edge} {vddq} {(308-offset)*ui+start} {0} {(309-offset)*ui+start} {0} 
+ {(309-offset)*ui+start+1*edge} {vddq} {(310-offset)*ui+start-1*edge} {vddq} {(310-offset)*ui+start} {0} 
+ {(314-offset)*ui+start} {0} {(314-offset)*ui+start+1*edge} {vddq} {(317-offset)*ui+start-1*edge} {vddq} 
+ {(317-offset)*ui+start} {0} {(320-offset)*ui+start} {0} {(320-offset)*ui+start+1*edge} {vddq} 
+ {(321-offset)*ui+start-1*edge} {vddq} {(321-offset)*ui+start} {0} {(323-offset)*ui+start} {0} 
+ {(323-offset)*ui+start+1*edge} {vddq} {(324-offset)*ui+start-1*edge} {vddq} {(324-offset)*ui+start} {0} 
+ {(326-offset)*ui+start} {0} {(326-offset)*ui+start+1*edge} {vddq} {(328-offset)*ui+start-1*edge} {vddq} 
+ {(328-offset)*ui+start} {0} {(329-offset)*ui+start} {0} {(329-offset)*ui+start+1*edge} {vddq} 
+ {(331-offset)*ui+start-1*edge} {vddq} {(331-offset)*ui+start} {0} {(332-offset)*ui+start} {0} 
+ {(332-offset)*ui+start+1*edge} {vddq} {(333-offset)*ui+start-1*edge} {vddq} {(333-offset)*ui+start} {0} 
+ {(334-offset)*ui+start} {0} {(334-offset)*ui+start+1*edge} {vddq} {(336-offset)*ui+start-1*edge} {vddq} 
+ {(336-offset)*ui+start} {0} {(337-offset)*ui+start} {0} {(337-offset)*ui+start+1*edge} {vddq} 
+ {(341-offset)*ui+start-1*edge} {vddq} {(341-offset)*ui+start} {0} {(342-offset)*ui+start} {0} 
+ {(342-offset)*ui+start+1*edge} {vddq} {(344-offset)*ui+start-1*edge} {vddq} {(344-offset)*ui+start} {0} 
+ {(347-offset)*ui+start} {0} {(347-offset)*ui+start+1*edge} {vddq} {(349-offset)*ui+start-1*edge} {vddq} 
+ {(349-offset)*ui+start} {0} {(350-offset)*ui+start} {0} {(350-offset)*ui+start+1*edge} {vddq} 
+ {(351-offset)*ui+start-1*edge} {vddq} {(351-offset)*ui+start} {0} {(353-offset)*ui+start} {0} 
+ {(353-offset)*ui+start+1*edge} {vddq} {(354-offset)*ui+start-1*edge} {vddq} {(354-offset)*ui+start} {0} 
+ {(355-offset)*ui+start} {0} {(355-offset)*ui+start+1*edge} {vddq} {(358-offset)*ui+start-1*edge} {vddq} 
+ {(358-offset)*ui+start} {0} {(359-offset)*ui+start} {0} {(359-offset)*ui+start+1*edge} {vddq} 
+ {(362-offset)*ui+start-1*edge} {vddq} {(362-offset)*ui+start} {0} {(364-offset)*ui+start} {0} 
+ {(364-offset)*ui+start+1*edge} {vddq} {(366-offset)*ui+start-1*edge} {vddq} {(366-offset)*ui+start} {0} 
+ {(368-offset)*ui+start} {0} {(368-offset)*ui+start+1*edge} {vddq} {(369-offset)*ui+start-1*edge} {vddq} 
+ {(369-offset)*ui+start} {0} {(370-offset)*ui+start} {0} {(370-offset)*ui+start+1*edge} {vddq} 
+ {(371-offset)*ui+start-1*edge} {vddq} {(371-offset)*ui+start} {0} {(372-offset)*ui+start} {0} 
+ {(372-offset)*ui+start+1*edge} {vddq} {(373-offset)*ui+start-1*edge} {vddq} {(373-offset)*ui+start} {0} 
+ {(374-offset)*ui+start} {0} {(374-offset)*ui+start+1*edge} {vddq})
Vpull_down pd_source vssq
+ pwl({(-1-offset)*ui+start} {vddq} {(6-offset)*ui+start-1*edge} {vddq} {(6-offset)*ui+start} {0} 
+ {(7-offset)*ui+start} {0} {(7-offset)*ui+start+1*edge} {vddq} {(12-offset)*ui+start-1*edge} {vddq} 
+ {(12-offset)*ui+start} {0} {(14-offset)*ui+start} {0} {(14-offset)*ui+start+1*edge} {vddq} 
+ {(18-offset)*ui+start-1*edge} {vddq} {(18-offset)*ui+start} {0} {(19-offset)*ui+start} {0} 
+ {(19-offset)*ui+start+1*edge} {vddq} {(20-offset)*ui+start-1*edge} {vddq} {(20-offset)*ui+start} {0} 
+ {(21-offset)*ui+start} {0} {(21-offset)*ui+start+1*edge} {vddq} {(24-offset)*ui+start-1*edge} {vddq} 
+ {(24-offset)*ui+start} {0} {(28-offset)*ui+start} {0} {(28-offset)*ui+start+1*edge} {vddq} 
+ {(30-offset)*ui+start-1*edge} {vddq} {(30-offset)*ui+start} {0} {(31-offset)*ui+start} {0} 
+ {(31-offset)*ui+start+1*edge} {vddq} {(34-offset)*ui+start-1*edge} {vddq} {(34-offset)*ui+start} {0} 
+ {(35-offset)*ui+start} {0} {(35-offset)*ui+start+1*edge} {vddq} {(36-offset)*ui+start-1*edge} {vddq} 
+ {(36-offset)*ui+start} {0} {(38-offset)*ui+start} {0} {(38-offset)*ui+start+1*edge} {vddq} 
+ {(40-offset)*ui+start-1*edge} {vddq} {(40-offset)*ui+start} {0} {(43-offset)*ui+start} {0} 
+ {(43-offset)*ui+start+1*edge} {vddq} {(44-offset)*ui+start-1*edge} {vddq} {(44-offset)*ui+start} {0} 
+ {(45-offset)*ui+start} {0} {(45-offset)*ui+start+1*edge} {vddq} {(46-offset)*ui+start-1*edge} {vddq} 
+ {(46-offset)*ui+start} {0} {(47-offset)*ui+start} {0} {(47-offset)*ui+start+1*edge} {vddq} 
+ {(49-offset)*ui+start-1*edge} {vddq} {(49-offset)*ui+start} {0} {(54-offset)*ui+start} {0} 
+ {(54-offset)*ui+start+1*edge} {vddq} {(55-offset)*ui+start-1*edge} {vddq} {(55-offset)*ui+start} {0} 
+ {(56-offset)*ui+start} {0} {(56-offset)*ui+start+1*edge} {vddq} {(60-offset)*ui+start-1*edge} {vddq} 
+ {(60-offset)*ui+start} {0} {(63-offset)*ui+start} {0} {(63-offset)*ui+start+1*edge} {vddq} 
+ {(66-offset)*ui+start-1*edge} {vddq} {(66-offset)*ui+start} {0} {(67-offset)*ui+start} {0} 
+ {(67-offset)*ui+start+1*edge} {vddq} {(69-offset)*ui+start-1*edge} {vddq} {(69-offset)*ui+start} {0} 
+ {(70-offset)*ui+start} {0} {(70-offset)*ui+start+1*edge} {vddq} {(72-offset)*ui+start-1*edge} {vddq} 
+ {(72-offset)*ui+start} {0} {(74-offset)*ui+start} {0} {(74-offset)*ui+start+1*edge} {vddq} 
+ {(75-offset)*ui+start-1*edge} {vddq} {(75-offset)*ui+start} {0} {(77-offset)*ui+start} {0} 
+ {(77-offset)*ui+start+1*edge} {vddq} {(78-offset)*ui+start-1*edge} {vddq} {(78-offset)*ui+start} {0} 
+ {(79-offset)*ui+start} {0} {(79-offset)*ui+start+1*edge} {vddq} {(80-offset)*ui+start-1*edge} {vddq} 
+ {(80-offset)*ui+start} {0} {(82-offset)*ui+start} {0} {(82-offset)*ui+start+1*edge} {vddq} 
+ {(83-offset)*ui+start-1*edge} {vddq} {(83-offset)*ui+start} {0} {(87-offset)*ui+start} {0} 
+ {(87-offset)*ui+start+1*edge} {vddq} {(88-offset)*ui+start-1*edge} {vddq} {(88-offset)*ui+start} {0} 
+ {(90-offset)*ui+start} {0} {(90-offset)*ui+start+1*edge} {vddq} {(93-offset)*ui+start-1*edge} {vddq} 
+ {(93-offset)*ui+start} {0} {(95-offset)*ui+start} {0} {(95-offset)*ui+start+1*edge} {vddq} 
+ {(96-offset)*ui+start-1*edge} {vddq} {(96-offset)*ui+start} {0} {(97-offset)*ui+start} {0} 
+ {(97-offset)*ui+start+1*edge} {vddq} {(99-offset)*ui+start-1*edge} {vddq} {(99-offset)*ui+start} {0} 
+ {(100-offset)*ui+start} {0} {(100-offset)*ui+start+1*edge} {vddq} {(101-offset)*ui+start-1*edge} {vddq} 
+ {(101-offset)*ui+start} {0} {(104-offset)*ui+start} {0} {(104-offset)*ui+start+1*edge} {vddq} 
+ {(105-offset)*ui+start-1*edge} {vddq} {(105-offset)*ui+start} {0} {(108-offset)*ui+start} {0} 
+ {(108-offset)*ui+start+1*edge} {vddq} {(110-offset)*ui+start-1*edge} {vddq} {(110-offset)*ui+start} {0} 
+ {(112-offset)*ui+start} {0} {(112-offset)*ui+start+1*edge} {vddq} {(114-offset)*ui+start-1*edge} {vddq} 
+ {(114-offset)*ui+start} {0} {(115-offset)*ui+start} {0} {(115-offset)*ui+start+1*edge} {vddq} 
+ {(116-offset)*ui+start-1*edge} {vddq} {(116-offset)*ui+start} {0} {(117-offset)*ui+start} {0} 
+ {(117-offset)*ui+start+1*edge} {vddq} {(118-offset)*ui+start-1*edge} {vddq} {(118-offset)*ui+start} {0} 
+ {(119-offset)*ui+start} {0} {(119-offset)*ui+start+1*edge} {vddq} {(120-offset)*ui+start-1*edge} {vddq} 
+ {(120-offset)*ui+start} {0} {(127-offset)*ui+start} {0} {(127-offset)*ui+start+1*edge} {vddq} 
+ {(133-offset)*ui+start-1*edge} {vddq} {(133-offset)*ui+start} {0} {(134-offset)*ui+start} {0} 
+ {(134-offset)*ui+start+1*edge} {vddq} {(139-offset)*ui+start-1*edge} {vddq} {(139-offset)*ui+start} {0} 
+ {(141-offset)*ui+start} {0} {(141-offset)*ui+start+1*edge} {vddq} {(145-offset)*ui+start-1*edge} {vddq} 
+ {(145-offset)*ui+start} {0} {(146-offset)*ui+start} {0} {(146-offset)*ui+start+1*edge} {vddq} 
+ {(147-offset)*ui+start-1*edge} {vddq} {(147-offset)*ui+start} {0} {(148-offset)*ui+start} {0} 
+ {(148-offset)*ui+start+1*edge} {vddq} {(151-offset)*ui+start-1*edge} {vddq} {(151-offset)*ui+start} {0} 
+ {(155-offset)*ui+start} {0} {(155-offset)*ui+start+1*edge} {vddq} {(157-offset)*ui+start-1*edge} {vddq} 
+ {(157-offset)*ui+start} {0} {(158-offset)*ui+start} {0} {(158-offset)*ui+start+1*edge} {vddq} 
+ {(161-offset)*ui+start-1*edge} {vddq} {(161-offset)*ui+start} {0} {(162-offset)*ui+start} {0} 
+ {(162-offset)*ui+start+1*edge} {vddq} {(163-offset)*ui+start-1*edge} {vddq} {(163-offset)*ui+start} {0} 
+ {(165-offset)*ui+start} {0} {(165-offset)*ui+start+1*edge} {vddq} {(167-offset)*ui+start-1*edge} {vddq} 
+ {(167-offset)*ui+start} {0} {(170-offset)*ui+start} {0} {(170-offset)*ui+start+1*edge} {vddq} 
+ {(171-offset)*ui+start-1*edge} {vddq} {(171-offset)*ui+start} {0} {(172-offset)*ui+start} {0} 
+ {(172-offset)*ui+start+1*edge} {vddq} {(173-offset)*ui+start-1*edge} {vddq} {(173-offset)*ui+start} {0} 
+ {(174-offset)*ui+start} {0} {(174-offset)*ui+start+1*edge} {vddq} {(176-offset)*ui+start-1*edge} {vddq} 
+ {(176-offset)*ui+start} {0} {(181-offset)*ui+start} {0} {(181-offset)*ui+start+1*edge} {vddq} 
+ {(182-offset)*ui+start-1*edge} {vddq} {(182-offset)*ui+start} {0} {(183-offset)*ui+start} {0} 
+ {(183-offset)*ui+start+1*edge} {vddq} {(187-offset)*ui+start-1*edge} {vddq} {(187-offset)*ui+start} {0} 
+ {(190-offset)*ui+start} {0} {(190-offset)*ui+start+1*edge} {vddq} {(193-offset)*ui+start-1*edge} {vddq} 
+ {(193-offset)*ui+start} {0} {(194-offset)*ui+start} {0} {(194-offset)*ui+start+1*edge} {vddq} 
+ {(196-offset)*ui+start-1*edge} {vddq} {(196-offset)*ui+start} {0} {(197-offset)*ui+start} {0} 
+ {(197-offset)*ui+start+1*edge} {vddq} {(199-offset)*ui+start-1*edge} {vddq} {(199-offset)*ui+start} {0} 
+ {(201-offset)*ui+start} {0} {(201-offset)*ui+start+1*edge} {vddq} {(202-offset)*ui+start-1*edge} {vddq} 
+ {(202-offset)*ui+start} {0} {(204-offset)*ui+start} {0} {(204-offset)*ui+start+1*edge} {vddq} 
+ {(205-offset)*ui+start-1*edge} {vddq} {(205-offset)*ui+start} {0} {(206-offset)*ui+start} {0} 
+ {(206-offset)*ui+start+1*edge} {vddq} {(207-offset)*ui+start-1*edge} {vddq} {(207-offset)*ui+start} {0} 
+ {(209-offset)*ui+start} {0} {(209-offset)*ui+start+1*edge} {vddq} {(210-offset)*ui+start-1*edge} {vddq} 
+ {(210-offset)*ui+start} {0} {(214-offset)*ui+start} {0} {(214-offset)*ui+start+1*edge} {vddq} 
+ {(215-offset)*ui+start-1*edge} {vddq} {(215-offset)*ui+start} {0} {(217-offset)*ui+start} {0} 
+ {(217-offset)*ui+start+1*edge} {vddq} {(220-offset)*ui+start-1*edge} {vddq} {(220-offset)*ui+start} {0} 
+ {(222-offset)*ui+start} {0} {(222-offset)*ui+start+1*edge} {vddq} {(223-offset)*ui+start-1*edge} {vddq} 
+ {(223-offset)*ui+start} {0} {(224-offset)*ui+start} {0} {(224-offset)*ui+start+1*edge} {vddq} 
+ {(226-offset)*ui+start-1*edge} {vddq} {(226-offset)*ui+start} {0} {(227-offset)*ui+start} {0} 
+ {(227-offset)*ui+start+1*edge} {vddq} {(228-offset)*ui+start-1*edge} {vddq} {(228-offset)*ui+start} {0} 
+ {(231-offset)*ui+start} {0} {(231-offset)*ui+start+1*edge} {vddq} {(232-offset)*ui+start-1*edge} {vddq} 
+ {(232-offset)*ui+start} {0} {(235-offset)*ui+start} {0} {(235-offset)*ui+start+1*edge} {vddq} 
+ {(237-offset)*ui+start-1*edge} {vddq} {(237-offset)*ui+start} {0} {(239-offset)*ui+start} {0} 
+ {(239-offset)*ui+start+1*edge} {vddq} {(241-offset)*ui+start-1*edge} {vddq} {(241-offset)*ui+start} {0} 
+ {(242-offset)*ui+start} {0} {(242-offset)*ui+start+1*edge} {vddq} {(243-offset)*ui+start-1*edge} {vddq} 
+ {(243-offset)*ui+start} {0} {(244-offset)*ui+start} {0} {(244-offset)*ui+start+1*edge} {vddq} 
+ {(245-offset)*ui+start-1*edge} {vddq} {(245-offset)*ui+start} {0} {(246-offset)*ui+start} {0} 
+ {(246-offset)*ui+start+1*edge} {vddq} {(247-offset)*ui+start-1*edge} {vddq} {(247-offset)*ui+start} {0} 
+ {(254-offset)*ui+start} {0} {(254-offset)*ui+start+1*edge} {vddq} {(260-offset)*ui+start-1*edge} {vddq} 
+ {(260-offset)*ui+start} {0} {(261-offset)*ui+start} {0} {(261-offset)*ui+start+1*edge} {vddq} 
+ {(266-offset)*ui+start-1*edge} {vddq} {(266-offset)*ui+start} {0} {(268-offset)*ui+start} {0} 
+ {(268-offset)*ui+start+1*edge} {vddq} {(272-offset)*ui+start-1*edge} {vddq} {(272-offset)*ui+start} {0} 
+ {(273-offset)*ui+start} {0} {(273-offset)*ui+start+1*edge} {vddq} {(274-offset)*ui+start-1*edge} {vddq} 
+ {(274-offset)*ui+start} {0} {(275-offset)*ui+start} {0} {(275-offset)*ui+start+1*edge} {vddq} 
+ {(278-offset)*ui+start-1*edge} {vddq} {(278-offset)*ui+start} {0} {(282-offset)*ui+start} {0} 
+ {(282-offset)*ui+start+1*edge} {vddq} {(284-offset)*ui+start-1*edge} {vddq} {(284-offset)*ui+start} {0} 
+ {(285-offset)*ui+start} {0} {(285-offset)*ui+start+1*edge} {vddq} {(288-offset)*ui+start-1*edge} {vddq} 
+ {(288-offset)*ui+start} {0} {(289-offset)*ui+start} {0} {(289-offset)*ui+start+1*edge} {vddq} 
+ {(290-offset)*ui+start-1*edge} {vddq} {(290-offset)*ui+start} {0} {(292-offset)*ui+start} {0} 
+ {(292-offset)*ui+start+1*edge} {vddq} {(294-offset)*ui+start-1*edge} {vddq} {(294-offset)*ui+start} {0} 
+ {(297-offset)*ui+start} {0} {(297-offset)*ui+start+1*edge} {vddq} {(298-offset)*ui+start-1*edge} {vddq} 
+ {(298-offset)*ui+start} {0} {(299-offset)*ui+start} {0} {(299-offset)*ui+start+1*edge} {vddq} 
+ {(300-offset)*ui+start-1*edge} {vddq} {(300-offset)*ui+start} {0} {(301-offset)*ui+start} {0} 
+ {(301-offset)*ui+start+1*edge} {vddq} {(303-offset)*ui+start-1*edge} {vddq} {(303-offset)*ui+start} {0} 
+ {(308-offset)*ui+start} {0} {(308-offset)*ui+start+1*edge} {vddq} {(309-offset)*ui+start-1*edge} {vddq} 
+ {(309-offset)*ui+start} {0} {(310-offset)*ui+start} {0} {(310-offset)*ui+start+1*edge} {vddq} 
+ {(314-offset)*ui+start-1*edge} {vddq} {(314-offset)*ui+start} {0} {(317-offset)*ui+start} {0} 
+ {(317-offset)*ui+start+1*edge} {vddq} {(320-offset)*ui+start-1*edge} {vddq} {(320-offset)*ui+start} {0} 
+ {(321-offset)*ui+start} {0} {(321-offset)*ui+start+1*edge} {vddq} {(323-offset)*ui+start-1*edge} {vddq} 
+ {(323-offset)*ui+start} {0} {(324-offset)*ui+start} {0} {(324-offset)*ui+start+1*edge} {vddq} 
+ {(326-offset)*ui+start-1*edge} {vddq} {(326-offset)*ui+start} {0} {(328-offset)*ui+start} {0} 
+ {(328-offset)*ui+start+1*edge} {vddq} {(329-offset)*ui+start-1*edge} {vddq} {(329-offset)*ui+start} {0} 
+ {(331-offset)*ui+start} {0} {(331-offset)*ui+start+1*edge} {vddq} {(332-offset)*ui+start-1*edge} {vddq} 
+ {(332-offset)*ui+start} {0} {(333-offset)*ui+start} {0} {(333-offset)*ui+start+1*edge} {vddq} 
+ {(334-offset)*ui+start-1*edge} {vddq} {(334-offset)*ui+start} {0} {(336-offset)*ui+start} {0} 
+ {(336-offset)*ui+start+1*edge} {vddq} {(337-offset)*ui+start-1*edge} {vddq} {(337-offset)*ui+start} {0} 
+ {(341-offset)*ui+start} {0} {(341-offset)*ui+start+1*edge} {vddq} {(342-offset)*ui+start-1*edge} {vddq} 
+ {(342-offset)*ui+start} {0} {(344-offset)*ui+start} {0} {(344-offset)*ui+start+1*edge} {vddq} 
+ {(347-offset)*ui+start-1*edge} {vddq} {(347-offset)*ui+start} {0} {(349-offset)*ui+start} {0} 
+ {(349-offset)*ui+start+1*edge} {vddq} {(350-offset)*ui+start-1*edge} {vddq} {(350-offset)*ui+start} {0} 
+ {(351-offset)*ui+start} {0} {(351-offset)*ui+start+1*edge} {vddq} {(353-offset)*ui+start-1*edge} {vddq} 
+ {(353-offset)*ui+start} {0} {(354-offset)*ui+start} {0} {(354-offset)*ui+start+1*edge} {vddq} 
+ {(355-offset)*ui+start-1*edge} {vddq} {(355-offset)*ui+start} {0} {(358-offset)*ui+start} {0} 
+ {(358-offset)*ui+start+1*edge} {vddq} {(359-offset)*ui+start-1*edge} {vddq} {(359-offset)*ui+start} {0} 
+ {(362-offset)*ui+start} {0} {(362-offset)*ui+start+1*edge} {vddq} {(364-offset)*ui+start-1*edge} {vddq} 
+ {(364-offset)*ui+start} {0} {(366-offset)*ui+start} {0} {(366-offset)*ui+start+1*edge} {vddq} 
+ {(368-offset)*ui+start-1*edge} {vddq} {(368-offset)*ui+start} {0} {(369-offset)*ui+start} {0} 
+ {(369-offset)*ui+start+1*edge} {vddq} {(370-offset)*ui+start-1*edge} {vddq} {(370-offset)*ui+start} {0} 
+ {(371-offset)*ui+start} {0} {(371-offset)*ui+start+1*edge} {vddq} {(372-offset)*ui+start-1*edge} {vddq} 
+ {(372-offset)*ui+start} {0} {(373-offset)*ui+start} {0} {(373-offset)*ui+start+1*edge} {vddq} 
+ {(374-offset)*ui+start-1*edge} {vddq} {(374-offset)*ui+start} {0})
Rpu_source pu_source pu_drive 50
Rpd_source pd_source pd_drive 50

* FINGER SELECT
Rpu_on5 pu_drive pu_g5 r={floor(pu_code/32) > 0.5 ? 10 : 1g}
Rpu_on4 pu_drive pu_g4 r={floor(pu_code/16) - 2*floor(pu_code/32) > 0.5 ? 10 : 1g}
Rpu_on3 pu_drive pu_g3 r={floor(pu_code/8) - 2*floor(pu_code/16) > 0.5 ? 10 : 1g}
Rpu_on2 pu_drive pu_g2 r={floor(pu_code/4) - 2*floor(pu_code/8) > 0.5 ? 10 : 1g}
Rpu_on1 pu_drive pu_g1 r={floor(pu_code/2) - 2*floor(pu_code/4) > 0.5 ? 10 : 1g}
Rpu_on0 pu_drive pu_g0 r={pu_code - 2*floor(pu_code/2) > 0.5 ? 10 : 1g}
Rpu_off5 vddq pu_g5 r={floor(pu_code/32) > 0.5 ? 1g : 10}
Rpu_off4 vddq pu_g4 r={floor(pu_code/16) - 2*floor(pu_code/32) > 0.5 ? 1g : 10}
Rpu_off3 vddq pu_g3 r={floor(pu_code/8) - 2*floor(pu_code/16) > 0.5 ? 1g : 10}
Rpu_off2 vddq pu_g2 r={floor(pu_code/4) - 2*floor(pu_code/8) > 0.5 ? 1g : 10}
Rpu_off1 vddq pu_g1 r={floor(pu_code/2) - 2*floor(pu_code/4) > 0.5 ? 1g : 10}
Rpu_off0 vddq pu_g0 r={pu_code - 2*floor(pu_code/2) > 0.5 ? 1g : 10}
Rpd_on5 pd_drive pd_g5 r={floor(pd_code/32) > 0.5 ? 10 : 1g}
Rpd_on4 pd_drive pd_g4 r={floor(pd_code/16) - 2*floor(pd_code/32) > 0.5 ? 10 : 1g}
Rpd_on3 pd_drive pd_g3 r={floor(pd_code/8) - 2*floor(pd_code/16) > 0.5 ? 10 : 1g}
Rpd_on2 pd_drive pd_g2 r={floor(pd_code/4) - 2*floor(pd_code/8) > 0.5 ? 10 : 1g}
Rpd_on1 pd_drive pd_g1 r={floor(pd_code/2) - 2*floor(pd_code/4) > 0.5 ? 10 : 1g}
Rpd_on0 pd_drive pd_g0 r={pd_code - 2*floor(pd_code/2) > 0.5 ? 10 : 1g}
Rpd_off5 vssq pd_g5 r={floor(pd_code/32) > 0.5 ? 1g : 10}
Rpd_off4 vssq pd_g4 r={floor(pd_code/16) - 2*floor(pd_code/32) > 0.5 ? 1g : 10}
Rpd_off3 vssq pd_g3 r={floor(pd_code/8) - 2*floor(pd_code/16) > 0.5 ? 1g : 10}
Rpd_off2 vssq pd_g2 r={floor(pd_code/4) - 2*floor(pd_code/8) > 0.5 ? 1g : 10}
Rpd_off1 vssq pd_g1 r={floor(pd_code/2) - 2*floor(pd_code/4) > 0.5 ? 1g : 10}
Rpd_off0 vssq pd_g0 r={pd_code - 2*floor(pd_code/2) > 0.5 ? 1g : 10}

* DRIVER
* Six tx_slice with shared gates and pad: one instance with m=6 is the same circuit at a sixth of the cost
Xslices pu_drive pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 pd_drive pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 pad vddq vssq tx_slice m=6

* LINE AND DRAM TERMINATION
* rel=10 thins the breakpoints that the line copies from every edge and reflection. Without it seven
* neighbours slowed the PDN testbench tenfold for the same waveform.
Cpad pad vssq 200f
Tline pad vssq far vssq z0=50 td={delay} rel=10
Cfar far vssq 200f
Rterm far termination 60
.ends neighbour_dq

* READ NEIGHBOUR
* Four tx_slice pull-ups at pu_code terminate a lossless line that the DRAM drives with 40 ohm. This is
* the lighter stand-in for a reading DQ: the line replaces the RLGC channel.
.subckt neighbour_dq_read termination vddq vssq offset=0 start=0 ui=625p dram_edge=50p pu_code=31 delay=600p

* DRAM DRIVER
Vdram drive vssq
+ pwl({(-1-offset)*ui+start} {0} {(6-offset)*ui+start-0.5*dram_edge} {0} 
+ {(6-offset)*ui+start+0.5*dram_edge} {vddq} {(7-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(7-offset)*ui+start+0.5*dram_edge} {0} {(12-offset)*ui+start-0.5*dram_edge} {0} 
+ {(12-offset)*ui+start+0.5*dram_edge} {vddq} {(14-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(14-offset)*ui+start+0.5*dram_edge} {0} {(18-offset)*ui+start-0.5*dram_edge} {0} 
+ {(18-offset)*ui+start+0.5*dram_edge} {vddq} {(19-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(19-offset)*ui+start+0.5*dram_edge} {0} {(20-offset)*ui+start-0.5*dram_edge} {0} 
+ {(20-offset)*ui+start+0.5*dram_edge} {vddq} {(21-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(21-offset)*ui+start+0.5*dram_edge} {0} {(24-offset)*ui+start-0.5*dram_edge} {0} 
+ {(24-offset)*ui+start+0.5*dram_edge} {vddq} {(28-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(28-offset)*ui+start+0.5*dram_edge} {0} {(30-offset)*ui+start-0.5*dram_edge} {0} 
+ {(30-offset)*ui+start+0.5*dram_edge} {vddq} {(31-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(31-offset)*ui+start+0.5*dram_edge} {0} {(34-offset)*ui+start-0.5*dram_edge} {0} 
+ {(34-offset)*ui+start+0.5*dram_edge} {vddq} {(35-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(35-offset)*ui+start+0.5*dram_edge} {0} {(36-offset)*ui+start-0.5*dram_edge} {0} 
+ {(36-offset)*ui+start+0.5*dram_edge} {vddq} {(38-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(38-offset)*ui+start+0.5*dram_edge} {0} {(40-offset)*ui+start-0.5*dram_edge} {0} 
+ {(40-offset)*ui+start+0.5*dram_edge} {vddq} {(43-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(43-offset)*ui+start+0.5*dram_edge} {0} {(44-offset)*ui+start-0.5*dram_edge} {0} 
+ {(44-offset)*ui+start+0.5*dram_edge} {vddq} {(45-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(45-offset)*ui+start+0.5*dram_edge} {0} {(46-offset)*ui+start-0.5*dram_edge} {0} 
+ {(46-offset)*ui+start+0.5*dram_edge} {vddq} {(47-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(47-offset)*ui+start+0.5*dram_edge} {0} {(49-offset)*ui+start-0.5*dram_edge} {0} 
+ {(49-offset)*ui+start+0.5*dram_edge} {vddq} {(54-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(54-offset)*ui+start+0.5*dram_edge} {0} {(55-offset)*ui+start-0.5*dram_edge} {0} 
+ {(55-offset)*ui+start+0.5*dram_edge} {vddq} {(56-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(56-offset)*ui+start+0.5*dram_edge} {0} {(60-offset)*ui+start-0.5*dram_edge} {0} 
+ {(60-offset)*ui+start+0.5*dram_edge} {vddq} {(63-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(63-offset)*ui+start+0.5*dram_edge} {0} {(66-offset)*ui+start-0.5*dram_edge} {0} 
+ {(66-offset)*ui+start+0.5*dram_edge} {vddq} {(67-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(67-offset)*ui+start+0.5*dram_edge} {0} {(69-offset)*ui+start-0.5*dram_edge} {0} 
+ {(69-offset)*ui+start+0.5*dram_edge} {vddq} {(70-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(70-offset)*ui+start+0.5*dram_edge} {0} {(72-offset)*ui+start-0.5*dram_edge} {0} 
+ {(72-offset)*ui+start+0.5*dram_edge} {vddq} {(74-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(74-offset)*ui+start+0.5*dram_edge} {0} {(75-offset)*ui+start-0.5*dram_edge} {0} 
+ {(75-offset)*ui+start+0.5*dram_edge} {vddq} {(77-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(77-offset)*ui+start+0.5*dram_edge} {0} {(78-offset)*ui+start-0.5*dram_edge} {0} 
+ {(78-offset)*ui+start+0.5*dram_edge} {vddq} {(79-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(79-offset)*ui+start+0.5*dram_edge} {0} {(80-offset)*ui+start-0.5*dram_edge} {0} 
+ {(80-offset)*ui+start+0.5*dram_edge} {vddq} {(82-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(82-offset)*ui+start+0.5*dram_edge} {0} {(83-offset)*ui+start-0.5*dram_edge} {0} 
+ {(83-offset)*ui+start+0.5*dram_edge} {vddq} {(87-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(87-offset)*ui+start+0.5*dram_edge} {0} {(88-offset)*ui+start-0.5*dram_edge} {0} 
+ {(88-offset)*ui+start+0.5*dram_edge} {vddq} {(90-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(90-offset)*ui+start+0.5*dram_edge} {0} {(93-offset)*ui+start-0.5*dram_edge} {0} 
+ {(93-offset)*ui+start+0.5*dram_edge} {vddq} {(95-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(95-offset)*ui+start+0.5*dram_edge} {0} {(96-offset)*ui+start-0.5*dram_edge} {0} 
+ {(96-offset)*ui+start+0.5*dram_edge} {vddq} {(97-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(97-offset)*ui+start+0.5*dram_edge} {0} {(99-offset)*ui+start-0.5*dram_edge} {0} 
+ {(99-offset)*ui+start+0.5*dram_edge} {vddq} {(100-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(100-offset)*ui+start+0.5*dram_edge} {0} {(101-offset)*ui+start-0.5*dram_edge} {0} 
+ {(101-offset)*ui+start+0.5*dram_edge} {vddq} {(104-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(104-offset)*ui+start+0.5*dram_edge} {0} {(105-offset)*ui+start-0.5*dram_edge} {0} 
+ {(105-offset)*ui+start+0.5*dram_edge} {vddq} {(108-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(108-offset)*ui+start+0.5*dram_edge} {0} {(110-offset)*ui+start-0.5*dram_edge} {0} 
+ {(110-offset)*ui+start+0.5*dram_edge} {vddq} {(112-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(112-offset)*ui+start+0.5*dram_edge} {0} {(114-offset)*ui+start-0.5*dram_edge} {0} 
+ {(114-offset)*ui+start+0.5*dram_edge} {vddq} {(115-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(115-offset)*ui+start+0.5*dram_edge} {0} {(116-offset)*ui+start-0.5*dram_edge} {0} 
+ {(116-offset)*ui+start+0.5*dram_edge} {vddq} {(117-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(117-offset)*ui+start+0.5*dram_edge} {0} {(118-offset)*ui+start-0.5*dram_edge} {0} 
+ {(118-offset)*ui+start+0.5*dram_edge} {vddq} {(119-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(119-offset)*ui+start+0.5*dram_edge} {0} {(120-offset)*ui+start-0.5*dram_edge} {0} 
+ {(120-offset)*ui+start+0.5*dram_edge} {vddq} {(127-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(127-offset)*ui+start+0.5*dram_edge} {0} {(133-offset)*ui+start-0.5*dram_edge} {0} 
+ {(133-offset)*ui+start+0.5*dram_edge} {vddq} {(134-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(134-offset)*ui+start+0.5*dram_edge} {0} {(139-offset)*ui+start-0.5*dram_edge} {0} 
+ {(139-offset)*ui+start+0.5*dram_edge} {vddq} {(141-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(141-offset)*ui+start+0.5*dram_edge} {0} {(145-offset)*ui+start-0.5*dram_edge} {0} 
+ {(145-offset)*ui+start+0.5*dram_edge} {vddq} {(146-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(146-offset)*ui+start+0.5*dram_edge} {0} {(147-offset)*ui+start-0.5*dram_edge} {0} 
+ {(147-offset)*ui+start+0.5*dram_edge} {vddq} {(148-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(148-offset)*ui+start+0.5*dram_edge} {0} {(151-offset)*ui+start-0.5*dram_edge} {0} 
+ {(151-offset)*ui+start+0.5*dram_edge} {vddq} {(155-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(155-offset)*ui+start+0.5*dram_edge} {0} {(157-offset)*ui+start-0.5*dram_edge} {0} 
+ {(157-offset)*ui+start+0.5*dram_edge} {vddq} {(158-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(158-offset)*ui+start+0.5*dram_edge} {0} {(161-offset)*ui+start-0.5*dram_edge} {0} 
+ {(161-offset)*ui+start+0.5*dram_edge} {vddq} {(162-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(162-offset)*ui+start+0.5*dram_edge} {0} {(163-offset)*ui+start-0.5*dram_edge} {0} 
+ {(163-offset)*ui+start+0.5*dram_edge} {vddq} {(165-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(165-offset)*ui+start+0.5*dram_edge} {0} {(167-offset)*ui+start-0.5*dram_edge} {0} 
+ {(167-offset)*ui+start+0.5*dram_edge} {vddq} {(170-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(170-offset)*ui+start+0.5*dram_edge} {0} {(171-offset)*ui+start-0.5*dram_edge} {0} 
+ {(171-offset)*ui+start+0.5*dram_edge} {vddq} {(172-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(172-offset)*ui+start+0.5*dram_edge} {0} {(173-offset)*ui+start-0.5*dram_edge} {0} 
+ {(173-offset)*ui+start+0.5*dram_edge} {vddq} {(174-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(174-offset)*ui+start+0.5*dram_edge} {0} {(176-offset)*ui+start-0.5*dram_edge} {0} 
+ {(176-offset)*ui+start+0.5*dram_edge} {vddq} {(181-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(181-offset)*ui+start+0.5*dram_edge} {0} {(182-offset)*ui+start-0.5*dram_edge} {0} 
+ {(182-offset)*ui+start+0.5*dram_edge} {vddq} {(183-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(183-offset)*ui+start+0.5*dram_edge} {0} {(187-offset)*ui+start-0.5*dram_edge} {0} 
+ {(187-offset)*ui+start+0.5*dram_edge} {vddq} {(190-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(190-offset)*ui+start+0.5*dram_edge} {0} {(193-offset)*ui+start-0.5*dram_edge} {0} 
+ {(193-offset)*ui+start+0.5*dram_edge} {vddq} {(194-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(194-offset)*ui+start+0.5*dram_edge} {0} {(196-offset)*ui+start-0.5*dram_edge} {0} 
+ {(196-offset)*ui+start+0.5*dram_edge} {vddq} {(197-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(197-offset)*ui+start+0.5*dram_edge} {0} {(199-offset)*ui+start-0.5*dram_edge} {0} 
+ {(199-offset)*ui+start+0.5*dram_edge} {vddq} {(201-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(201-offset)*ui+start+0.5*dram_edge} {0} {(202-offset)*ui+start-0.5*dram_edge} {0} 
+ {(202-offset)*ui+start+0.5*dram_edge} {vddq} {(204-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(204-offset)*ui+start+0.5*dram_edge} {0} {(205-offset)*ui+start-0.5*dram_edge} {0} 
+ {(205-offset)*ui+start+0.5*dram_edge} {vddq} {(206-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(206-offset)*ui+start+0.5*dram_edge} {0} {(207-offset)*ui+start-0.5*dram_edge} {0} 
+ {(207-offset)*ui+start+0.5*dram_edge} {vddq} {(209-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(209-offset)*ui+start+0.5*dram_edge} {0} {(210-offset)*ui+start-0.5*dram_edge} {0} 
+ {(210-offset)*ui+start+0.5*dram_edge} {vddq} {(214-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(214-offset)*ui+start+0.5*dram_edge} {0} {(215-offset)*ui+start-0.5*dram_edge} {0} 
+ {(215-offset)*ui+start+0.5*dram_edge} {vddq} {(217-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(217-offset)*ui+start+0.5*dram_edge} {0} {(220-offset)*ui+start-0.5*dram_edge} {0} 
+ {(220-offset)*ui+start+0.5*dram_edge} {vddq} {(222-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(222-offset)*ui+start+0.5*dram_edge} {0} {(223-offset)*ui+start-0.5*dram_edge} {0} 
+ {(223-offset)*ui+start+0.5*dram_edge} {vddq} {(224-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(224-offset)*ui+start+0.5*dram_edge} {0} {(226-offset)*ui+start-0.5*dram_edge} {0} 
+ {(226-offset)*ui+start+0.5*dram_edge} {vddq} {(227-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(227-offset)*ui+start+0.5*dram_edge} {0} {(228-offset)*ui+start-0.5*dram_edge} {0} 
+ {(228-offset)*ui+start+0.5*dram_edge} {vddq} {(231-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(231-offset)*ui+start+0.5*dram_edge} {0} {(232-offset)*ui+start-0.5*dram_edge} {0} 
+ {(232-offset)*ui+start+0.5*dram_edge} {vddq} {(235-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(235-offset)*ui+start+0.5*dram_edge} {0} {(237-offset)*ui+start-0.5*dram_edge} {0} 
+ {(237-offset)*ui+start+0.5*dram_edge} {vddq} {(239-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(239-offset)*ui+start+0.5*dram_edge} {0} {(241-offset)*ui+start-0.5*dram_edge} {0} 
+ {(241-offset)*ui+start+0.5*dram_edge} {vddq} {(242-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(242-offset)*ui+start+0.5*dram_edge} {0} {(243-offset)*ui+start-0.5*dram_edge} {0} 
+ {(243-offset)*ui+start+0.5*dram_edge} {vddq} {(244-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(244-offset)*ui+start+0.5*dram_edge} {0} {(245-offset)*ui+start-0.5*dram_edge} {0} 
+ {(245-offset)*ui+start+0.5*dram_edge} {vddq} {(246-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(246-offset)*ui+start+0.5*dram_edge} {0} {(247-offset)*ui+start-0.5*dram_edge} {0} 
+ {(247-offset)*ui+start+0.5*dram_edge} {vddq} {(254-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(254-offset)*ui+start+0.5*dram_edge} {0} {(260-offset)*ui+start-0.5*dram_edge} {0} 
+ {(260-offset)*ui+start+0.5*dram_edge} {vddq} {(261-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(261-offset)*ui+start+0.5*dram_edge} {0} {(266-offset)*ui+start-0.5*dram_edge} {0} 
+ {(266-offset)*ui+start+0.5*dram_edge} {vddq} {(268-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(268-offset)*ui+start+0.5*dram_edge} {0} {(272-offset)*ui+start-0.5*dram_edge} {0} 
+ {(272-offset)*ui+start+0.5*dram_edge} {vddq} {(273-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(273-offset)*ui+start+0.5*dram_edge} {0} {(274-offset)*ui+start-0.5*dram_edge} {0} 
+ {(274-offset)*ui+start+0.5*dram_edge} {vddq} {(275-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(275-offset)*ui+start+0.5*dram_edge} {0} {(278-offset)*ui+start-0.5*dram_edge} {0} 
+ {(278-offset)*ui+start+0.5*dram_edge} {vddq} {(282-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(282-offset)*ui+start+0.5*dram_edge} {0} {(284-offset)*ui+start-0.5*dram_edge} {0} 
+ {(284-offset)*ui+start+0.5*dram_edge} {vddq} {(285-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(285-offset)*ui+start+0.5*dram_edge} {0} {(288-offset)*ui+start-0.5*dram_edge} {0} 
+ {(288-offset)*ui+start+0.5*dram_edge} {vddq} {(289-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(289-offset)*ui+start+0.5*dram_edge} {0} {(290-offset)*ui+start-0.5*dram_edge} {0} 
+ {(290-offset)*ui+start+0.5*dram_edge} {vddq} {(292-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(292-offset)*ui+start+0.5*dram_edge} {0} {(294-offset)*ui+start-0.5*dram_edge} {0} 
+ {(294-offset)*ui+start+0.5*dram_edge} {vddq} {(297-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(297-offset)*ui+start+0.5*dram_edge} {0} {(298-offset)*ui+start-0.5*dram_edge} {0} 
+ {(298-offset)*ui+start+0.5*dram_edge} {vddq} {(299-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(299-offset)*ui+start+0.5*dram_edge} {0} {(300-offset)*ui+start-0.5*dram_edge} {0} 
+ {(300-offset)*ui+start+0.5*dram_edge} {vddq} {(301-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(301-offset)*ui+start+0.5*dram_edge} {0} {(303-offset)*ui+start-0.5*dram_edge} {0} 
+ {(303-offset)*ui+start+0.5*dram_edge} {vddq} {(308-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(308-offset)*ui+start+0.5*dram_edge} {0} {(309-offset)*ui+start-0.5*dram_edge} {0} 
+ {(309-offset)*ui+start+0.5*dram_edge} {vddq} {(310-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(310-offset)*ui+start+0.5*dram_edge} {0} {(314-offset)*ui+start-0.5*dram_edge} {0} 
+ {(314-offset)*ui+start+0.5*dram_edge} {vddq} {(317-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(317-offset)*ui+start+0.5*dram_edge} {0} {(320-offset)*ui+start-0.5*dram_edge} {0} 
+ {(320-offset)*ui+start+0.5*dram_edge} {vddq} {(321-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(321-offset)*ui+start+0.5*dram_edge} {0} {(323-offset)*ui+start-0.5*dram_edge} {0} 
+ {(323-offset)*ui+start+0.5*dram_edge} {vddq} {(324-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(324-offset)*ui+start+0.5*dram_edge} {0} {(326-offset)*ui+start-0.5*dram_edge} {0} 
+ {(326-offset)*ui+start+0.5*dram_edge} {vddq} {(328-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(328-offset)*ui+start+0.5*dram_edge} {0} {(329-offset)*ui+start-0.5*dram_edge} {0} 
+ {(329-offset)*ui+start+0.5*dram_edge} {vddq} {(331-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(331-offset)*ui+start+0.5*dram_edge} {0} {(332-offset)*ui+start-0.5*dram_edge} {0} 
+ {(332-offset)*ui+start+0.5*dram_edge} {vddq} {(333-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(333-offset)*ui+start+0.5*dram_edge} {0} {(334-offset)*ui+start-0.5*dram_edge} {0} 
+ {(334-offset)*ui+start+0.5*dram_edge} {vddq} {(336-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(336-offset)*ui+start+0.5*dram_edge} {0} {(337-offset)*ui+start-0.5*dram_edge} {0} 
+ {(337-offset)*ui+start+0.5*dram_edge} {vddq} {(341-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(341-offset)*ui+start+0.5*dram_edge} {0} {(342-offset)*ui+start-0.5*dram_edge} {0} 
+ {(342-offset)*ui+start+0.5*dram_edge} {vddq} {(344-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(344-offset)*ui+start+0.5*dram_edge} {0} {(347-offset)*ui+start-0.5*dram_edge} {0} 
+ {(347-offset)*ui+start+0.5*dram_edge} {vddq} {(349-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(349-offset)*ui+start+0.5*dram_edge} {0} {(350-offset)*ui+start-0.5*dram_edge} {0} 
+ {(350-offset)*ui+start+0.5*dram_edge} {vddq} {(351-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(351-offset)*ui+start+0.5*dram_edge} {0} {(353-offset)*ui+start-0.5*dram_edge} {0} 
+ {(353-offset)*ui+start+0.5*dram_edge} {vddq} {(354-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(354-offset)*ui+start+0.5*dram_edge} {0} {(355-offset)*ui+start-0.5*dram_edge} {0} 
+ {(355-offset)*ui+start+0.5*dram_edge} {vddq} {(358-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(358-offset)*ui+start+0.5*dram_edge} {0} {(359-offset)*ui+start-0.5*dram_edge} {0} 
+ {(359-offset)*ui+start+0.5*dram_edge} {vddq} {(362-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(362-offset)*ui+start+0.5*dram_edge} {0} {(364-offset)*ui+start-0.5*dram_edge} {0} 
+ {(364-offset)*ui+start+0.5*dram_edge} {vddq} {(366-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(366-offset)*ui+start+0.5*dram_edge} {0} {(368-offset)*ui+start-0.5*dram_edge} {0} 
+ {(368-offset)*ui+start+0.5*dram_edge} {vddq} {(369-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(369-offset)*ui+start+0.5*dram_edge} {0} {(370-offset)*ui+start-0.5*dram_edge} {0} 
+ {(370-offset)*ui+start+0.5*dram_edge} {vddq} {(371-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(371-offset)*ui+start+0.5*dram_edge} {0} {(372-offset)*ui+start-0.5*dram_edge} {0} 
+ {(372-offset)*ui+start+0.5*dram_edge} {vddq} {(373-offset)*ui+start-0.5*dram_edge} {vddq} 
+ {(373-offset)*ui+start+0.5*dram_edge} {0} {(374-offset)*ui+start-0.5*dram_edge} {0} 
+ {(374-offset)*ui+start+0.5*dram_edge} {vddq})
Rdram drive far 40
Cfar far vssq 200f
Tline far vssq pad vssq z0=50 td={delay} rel=10
Cpad pad vssq 200f

* ODT GATES
Rpu_on pu_on vssq 100
Rpd_off pd_off vssq 100
Rpu_on5 pu_on pu_g5 r={floor(pu_code/32) > 0.5 ? 10 : 1g}
Rpu_on4 pu_on pu_g4 r={floor(pu_code/16) - 2*floor(pu_code/32) > 0.5 ? 10 : 1g}
Rpu_on3 pu_on pu_g3 r={floor(pu_code/8) - 2*floor(pu_code/16) > 0.5 ? 10 : 1g}
Rpu_on2 pu_on pu_g2 r={floor(pu_code/4) - 2*floor(pu_code/8) > 0.5 ? 10 : 1g}
Rpu_on1 pu_on pu_g1 r={floor(pu_code/2) - 2*floor(pu_code/4) > 0.5 ? 10 : 1g}
Rpu_on0 pu_on pu_g0 r={pu_code - 2*floor(pu_code/2) > 0.5 ? 10 : 1g}
Rpu_off5 vddq pu_g5 r={floor(pu_code/32) > 0.5 ? 1g : 10}
Rpu_off4 vddq pu_g4 r={floor(pu_code/16) - 2*floor(pu_code/32) > 0.5 ? 1g : 10}
Rpu_off3 vddq pu_g3 r={floor(pu_code/8) - 2*floor(pu_code/16) > 0.5 ? 1g : 10}
Rpu_off2 vddq pu_g2 r={floor(pu_code/4) - 2*floor(pu_code/8) > 0.5 ? 1g : 10}
Rpu_off1 vddq pu_g1 r={floor(pu_code/2) - 2*floor(pu_code/4) > 0.5 ? 1g : 10}
Rpu_off0 vddq pu_g0 r={pu_code - 2*floor(pu_code/2) > 0.5 ? 1g : 10}

* ODT
Xslices pu_on pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 pd_off pd_off pd_off pd_off pd_off pd_off pd_off pad vddq vssq tx_slice m=4
.ends neighbour_dq_read
